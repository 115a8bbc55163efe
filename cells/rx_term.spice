* Segmented termination to ground
.subckt rx_term_segment code pad vdd vss units=1
xswitch pad vdd mid vss sg13_lv_nmos w=0.4u l=0.13u ng=2 as=0.136p ad=0.076p ps=2.16u pd=1.16u m={units} ; the driver pull-down's switch, held on, so both ends share one unit
xrail mid low vss rppd w=0.5u l=8.3u b=0 m={units} ; 4.3k, longer than the driver's because the switch drop is smaller at vddq/4
xcode low code vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u m={units} ; as the driver pull-down, behind the rppd
.ends

.subckt rx_term pad t0 t1 t2 t3 t4 t5 t6 vdd vss
* always-on base
xbase vdd pad vdd vss rx_term_segment units=85

* code bits
xt0 t0 pad vdd vss rx_term_segment units=1
xt1 t1 pad vdd vss rx_term_segment units=2
xt2 t2 pad vdd vss rx_term_segment units=4
xt3 t3 pad vdd vss rx_term_segment units=8
xt4 t4 pad vdd vss rx_term_segment units=16
xt5 t5 pad vdd vss rx_term_segment units=32
xt6 t6 pad vdd vss rx_term_segment units=64
.ends
