* Segmented termination to ground
* The rppd faces the pad and the code switch sits at ground with full Vgs, so no switch
* loses gate drive as the received level rises and no switch gate loads the pad.
.subckt rx_term_segment code pad vdd vss units=1
xrail pad low vss rppd w=0.5u l=12.5u b=0 m={units} ; 6.5k, nearly the whole unit, so the unit stays linear over the received levels
xcode low code vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u m={units} ; 0.25k a unit at full Vgs and low Vds, behind the rppd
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
