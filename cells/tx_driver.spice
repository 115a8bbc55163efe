* Segmented N-over-N driver
.subckt tx_driver_up rail gate pad vss units=1
xswitch pad gate mid vss sg13_lv_nmos w=0.4u l=0.13u ng=2 as=0.136p ad=0.076p ps=2.16u pd=1.16u m={units} ; about 2.9k a unit at Vgs 1.0 V and Vsb 0.2 V, shared drain on the pad side
xrail rail mid vss rppd w=0.5u l=5.85u b=0 m={units} ; 3.1k, minimum width for the least pad capacitance
.ends

.subckt tx_driver_down gate code pad vss units=1
xswitch pad gate mid vss sg13_lv_nmos w=0.4u l=0.13u ng=2 as=0.136p ad=0.076p ps=2.16u pd=1.16u m={units} ; as the pull-up switch, so both legs load the pad alike
xrail mid low vss rppd w=0.5u l=6.64u b=0 m={units} ; 3.5k, longer than the pull-up's because the pull-down switch has full Vgs
xcode low code vss vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u m={units} ; 0.75k a unit at full Vgs, narrow as the pull-up's code devices
.ends

* One group of both legs, switched as a pair
* The NAND outputs are cross-coupled, so each leg's gate starts to turn on only after the
* other leg's command in the same group has turned off. The gate drivers then turn on fast
* and off slowly, so the two gates cross near vdd/2 together and their charge kicks into
* the pad cancel instead of stretching the falling edge.
.subckt tx_driver_group upcmd downcmd gateup gatedown vdd vss
xsenseup upb upcmd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; trip near vdd/2, light load on the ladder
xsenseun upb upcmd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trip near vdd/2
xsensedp downb downcmd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; as the pull-up sense
xsensedn downb downcmd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the pull-up sense

xnandupa upx downb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; fan-out 2 into the gate driver and the other NAND
xnandupb upx downx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as the other input
xnandupna upx downb upmid vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; stack of two
xnandupnb upmid downx vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; stack of two
xnanddpa downx upb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as the pull-up NAND
xnanddpb downx upx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as the pull-up NAND
xnanddna downx upb downmid vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; as the pull-up NAND
xnanddnb downmid upx vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; as the pull-up NAND

xgateup gateup upx vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; fast turn-on, 25 fF of switch gate
xgateun gateup upx vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; slow turn-off, to meet the other leg's turn-on
xgatedp gatedown downx vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; as the pull-up gate driver
xgatedn gatedown downx vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; as the pull-up gate driver
.ends

.subckt tx_driver pug pdg pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vddq vdd vss
* tap ladders, one per command
* Sections rise in resistance because each one also charges every tap behind it, so the
* steps between the four groups come out near equal. Each tap carries MOS capacitors beside
* its MIM capacitor. They hold more charge below vdd/2 where thresholds are low, so the
* fast corner's short rppd and MIM time constant is lengthened and the edge spread narrows.
* The pull-up taps' MOS capacitors are a tenth wider than the pull-down's. The narrow code
* devices took most capacitance off the pad at fast, where most bits are off, and the rise
* there would otherwise come out near 150 ps.
xladu1 pug tapu1 vss rppd w=0.5u l=1.4u b=0 ; 0.8k
xladu2 tapu1 tapu2 vss rppd w=0.5u l=1.95u b=0 ; 1.2k
xladu3 tapu2 tapu3 vss rppd w=0.5u l=2.5u b=0 ; 1.4k
xladd1 pdg tapd1 vss rppd w=0.5u l=1.4u b=0 ; as the pull-up ladder
xladd2 tapd1 tapd2 vss rppd w=0.5u l=1.95u b=0 ; as the pull-up ladder
xladd3 tapd2 tapd3 vss rppd w=0.5u l=2.5u b=0 ; as the pull-up ladder
xcapu1 tapu1 vss cap_cmim w=1.8u l=1.8u ; 5 fF, the part that does not move with thresholds
xcapnu1 vss tapu1 vss vss sg13_lv_nmos w=1.1u l=0.4u ; about 5.5 fF in inversion, set with the PMOS for the corner spread
xcappu1 vdd tapu1 vdd vdd sg13_lv_pmos w=1.1u l=0.4u ; as the NMOS, so rising and falling taps see the same charge
xcapu2 tapu2 vss cap_cmim w=1.8u l=1.8u ; 5 fF, the part that does not move with thresholds
xcapnu2 vss tapu2 vss vss sg13_lv_nmos w=1.1u l=0.4u ; about 5.5 fF in inversion, set with the PMOS for the corner spread
xcappu2 vdd tapu2 vdd vdd sg13_lv_pmos w=1.1u l=0.4u ; as the NMOS, so rising and falling taps see the same charge
xcapu3 tapu3 vss cap_cmim w=1.8u l=1.8u ; 5 fF, the part that does not move with thresholds
xcapnu3 vss tapu3 vss vss sg13_lv_nmos w=1.1u l=0.4u ; about 5.5 fF in inversion, set with the PMOS for the corner spread
xcappu3 vdd tapu3 vdd vdd sg13_lv_pmos w=1.1u l=0.4u ; as the NMOS, so rising and falling taps see the same charge
xcapd1 tapd1 vss cap_cmim w=1.8u l=1.8u ; 5 fF, the part that does not move with thresholds
xcapnd1 vss tapd1 vss vss sg13_lv_nmos w=1u l=0.4u ; about 5 fF in inversion, set with the PMOS for the corner spread
xcappd1 vdd tapd1 vdd vdd sg13_lv_pmos w=1u l=0.4u ; as the NMOS, so rising and falling taps see the same charge
xcapd2 tapd2 vss cap_cmim w=1.8u l=1.8u ; 5 fF, the part that does not move with thresholds
xcapnd2 vss tapd2 vss vss sg13_lv_nmos w=1u l=0.4u ; about 5 fF in inversion, set with the PMOS for the corner spread
xcappd2 vdd tapd2 vdd vdd sg13_lv_pmos w=1u l=0.4u ; as the NMOS, so rising and falling taps see the same charge
xcapd3 tapd3 vss cap_cmim w=1.8u l=1.8u ; 5 fF, the part that does not move with thresholds
xcapnd3 vss tapd3 vss vss sg13_lv_nmos w=1u l=0.4u ; about 5 fF in inversion, set with the PMOS for the corner spread
xcappd3 vdd tapd3 vdd vdd sg13_lv_pmos w=1u l=0.4u ; as the NMOS, so rising and falling taps see the same charge

* group gate drivers, one per tap pair
xgroup0 pug pdg gateu0 gated0 vdd vss tx_driver_group
xgroup1 tapu1 tapd1 gateu1 gated1 vdd vss tx_driver_group
xgroup2 tapu2 tapd2 gateu2 gated2 vdd vss tx_driver_group
xgroup3 tapu3 tapd3 gateu3 gated3 vdd vss tx_driver_group

* pull-up code devices at the rail
* A bit that is off leaves its switches on, so its devices still load the pad through about 6k a
* unit, which hides little at 2 GHz. They are kept narrow, with the segment side on the inner
* diffusion, for the return loss. Vgs is only vdd - vddq.
xcub cub vdd vddq vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u m=85 ; always on, so the base matches the code units
xcu6 cu6 pu6 vddq vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u m=64 ; 1.0k a unit at Vgs 0.8 V and Vsb 0.4 V
xcu5 cu5 pu5 vddq vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u m=32 ; as bit 6
xcu4 cu4 pu4 vddq vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u m=16 ; as bit 6
xcu3 cu3 pu3 vddq vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u m=8 ; as bit 6
xcu2 cu2 pu2 vddq vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u m=4 ; as bit 6
xcu1 cu1 pu1 vddq vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u m=2 ; as bit 6
xcu0 cu0 pu0 vddq vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u m=1 ; as bit 6

* pull-up base and code bits over the four groups
* Every group carries about 53 units of switch, so the four gate drivers see equal loads.
xub0 cub gateu0 pad vss tx_driver_up units=21
xub1 cub gateu1 pad vss tx_driver_up units=22
xub2 cub gateu2 pad vss tx_driver_up units=21
xub3 cub gateu3 pad vss tx_driver_up units=21
xu60 cu6 gateu0 pad vss tx_driver_up units=16
xu61 cu6 gateu1 pad vss tx_driver_up units=16
xu62 cu6 gateu2 pad vss tx_driver_up units=16
xu63 cu6 gateu3 pad vss tx_driver_up units=16
xu50 cu5 gateu0 pad vss tx_driver_up units=8
xu51 cu5 gateu1 pad vss tx_driver_up units=8
xu52 cu5 gateu2 pad vss tx_driver_up units=8
xu53 cu5 gateu3 pad vss tx_driver_up units=8
xu40 cu4 gateu0 pad vss tx_driver_up units=8
xu43 cu4 gateu3 pad vss tx_driver_up units=8
xu31 cu3 gateu1 pad vss tx_driver_up units=8
xu22 cu2 gateu2 pad vss tx_driver_up units=4
xu12 cu1 gateu2 pad vss tx_driver_up units=2
xu02 cu0 gateu2 pad vss tx_driver_up units=1

* pull-down base and code bits, grouped as the pull-up
xdb0 gated0 vdd pad vss tx_driver_down units=21
xdb1 gated1 vdd pad vss tx_driver_down units=22
xdb2 gated2 vdd pad vss tx_driver_down units=21
xdb3 gated3 vdd pad vss tx_driver_down units=21
xd60 gated0 pd6 pad vss tx_driver_down units=16
xd61 gated1 pd6 pad vss tx_driver_down units=16
xd62 gated2 pd6 pad vss tx_driver_down units=16
xd63 gated3 pd6 pad vss tx_driver_down units=16
xd50 gated0 pd5 pad vss tx_driver_down units=8
xd51 gated1 pd5 pad vss tx_driver_down units=8
xd52 gated2 pd5 pad vss tx_driver_down units=8
xd53 gated3 pd5 pad vss tx_driver_down units=8
xd40 gated0 pd4 pad vss tx_driver_down units=8
xd43 gated3 pd4 pad vss tx_driver_down units=8
xd31 gated1 pd3 pad vss tx_driver_down units=8
xd22 gated2 pd2 pad vss tx_driver_down units=4
xd12 gated2 pd1 pad vss tx_driver_down units=2
xd02 gated2 pd0 pad vss tx_driver_down units=1
.ends
