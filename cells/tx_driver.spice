* Segmented N-over-N driver
.subckt tx_driver_up rail gate pad vss units=1
xswitch pad gate mid vss sg13_lv_nmos w=0.4u l=0.13u ng=2 as=0.136p ad=0.076p ps=2.16u pd=1.16u m={units} ; about 2.9k a unit at Vgs 1.0 V and Vsb 0.2 V, shared drain on the pad side
xrail rail mid vss rppd w=0.5u l=6.5u b=0 m={units} ; 3.4k, minimum width for the least pad capacitance
.ends

.subckt tx_driver_down gate code pad vss units=1
xswitch pad gate mid vss sg13_lv_nmos w=0.4u l=0.13u ng=2 as=0.136p ad=0.076p ps=2.16u pd=1.16u m={units} ; as the pull-up switch, so both legs load the pad alike
xrail mid low vss rppd w=0.5u l=7.6u b=0 m={units} ; 3.9k, longer than the pull-up's because the pull-down switch has full Vgs
xcode low code vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u m={units} ; 0.25k a unit at full Vgs, behind the rppd so it adds no pad capacitance
.ends

.subckt tx_driver pug pdg pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vddq vdd vss
* pull-up tap ladder
* Sections rise in resistance because each one also charges every tap behind it, so the
* Elmore steps between the four groups come out near equal.
xlad1 pug tap1 vss rppd w=0.5u l=1.2u b=0 ; 0.7k
xlad2 tap1 tap2 vss rppd w=0.5u l=1.7u b=0 ; 1.0k
xlad3 tap2 tap3 vss rppd w=0.5u l=2.2u b=0 ; 1.2k
xcap1 tap1 vss cap_cmim w=2.6u l=2.6u ; 10 fF, large against the 2 fF inverter input
xcap2 tap2 vss cap_cmim w=2.6u l=2.6u ; as tap 1
xcap3 tap3 vss cap_cmim w=2.6u l=2.6u ; as tap 1

* group gate drivers, one per tap
xsense0p tapb0 pug vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; trip near vdd/2, light load on the ladder
xsense0n tapb0 pug vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trip near vdd/2
xgate0p gate0 tapb0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; 25 fF of switch gate in about 40 ps
xgate0n gate0 tapb0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; as the PMOS
xsense1p tapb1 tap1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; as tap 0
xsense1n tapb1 tap1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 0
xgate1p gate1 tapb1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; as tap 0
xgate1n gate1 tapb1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; as tap 0
xsense2p tapb2 tap2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; as tap 0
xsense2n tapb2 tap2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 0
xgate2p gate2 tapb2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; as tap 0
xgate2n gate2 tapb2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; as tap 0
xsense3p tapb3 tap3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; as tap 0
xsense3n tapb3 tap3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 0
xgate3p gate3 tapb3 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; as tap 0
xgate3n gate3 tapb3 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; as tap 0

* pull-up code devices at the rail
* They sit behind the rppd, so their width costs no pad capacitance. Vgs is only vdd - vddq.
xcub vddq vdd cub vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u m=85 ; always on, so the base matches the code units
xcu6 vddq pu6 cu6 vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u m=64 ; 0.17k a unit at Vgs 0.8 V and Vsb 0.4 V
xcu5 vddq pu5 cu5 vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u m=32 ; as bit 6
xcu4 vddq pu4 cu4 vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u m=16 ; as bit 6
xcu3 vddq pu3 cu3 vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u m=8 ; as bit 6
xcu2 vddq pu2 cu2 vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u m=4 ; as bit 6
xcu1 vddq pu1 cu1 vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u m=2 ; as bit 6
xcu0 vddq pu0 cu0 vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u m=1 ; as bit 6

* pull-up base and code bits over the four groups
* Every group carries about 53 units of switch, so the four gate drivers see equal loads.
xub0 cub gate0 pad vss tx_driver_up units=21
xub1 cub gate1 pad vss tx_driver_up units=22
xub2 cub gate2 pad vss tx_driver_up units=21
xub3 cub gate3 pad vss tx_driver_up units=21
xu60 cu6 gate0 pad vss tx_driver_up units=16
xu61 cu6 gate1 pad vss tx_driver_up units=16
xu62 cu6 gate2 pad vss tx_driver_up units=16
xu63 cu6 gate3 pad vss tx_driver_up units=16
xu50 cu5 gate0 pad vss tx_driver_up units=8
xu51 cu5 gate1 pad vss tx_driver_up units=8
xu52 cu5 gate2 pad vss tx_driver_up units=8
xu53 cu5 gate3 pad vss tx_driver_up units=8
xu40 cu4 gate0 pad vss tx_driver_up units=8
xu43 cu4 gate3 pad vss tx_driver_up units=8
xu31 cu3 gate1 pad vss tx_driver_up units=8
xu22 cu2 gate2 pad vss tx_driver_up units=4
xu12 cu1 gate2 pad vss tx_driver_up units=2
xu02 cu0 gate2 pad vss tx_driver_up units=1

* pull-down gate, on only while pdg is high and the last pull-up group is off
xnandpa pdn pdg vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; fan-out 3 into the gate driver
xnandpb pdn tapb3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; as the other input
xnandna pdn pdg nandmid vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; stack of two
xnandnb nandmid tapb3 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; stack of two
xgatedp gated pdn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; 85 um of switch gate in about 70 ps
xgatedn gated pdn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; as the PMOS

* pull-down base and code bits
xdb gated vdd pad vss tx_driver_down units=85
xd6 gated pd6 pad vss tx_driver_down units=64
xd5 gated pd5 pad vss tx_driver_down units=32
xd4 gated pd4 pad vss tx_driver_down units=16
xd3 gated pd3 pad vss tx_driver_down units=8
xd2 gated pd2 pad vss tx_driver_down units=4
xd1 gated pd1 pad vss tx_driver_down units=2
xd0 gated pd0 pad vss tx_driver_down units=1
.ends
