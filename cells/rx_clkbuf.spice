* Receive clock tree
.subckt rx_clkbuf in inb ckrx ckrxb vdd vss

* Four inverting stages keep ckrx in phase with in. Stages 1 to 3 share one P/N ratio, so their
* rise and fall mismatch cancels in pairs at every corner. Stage 4 has its own ratio because its
* load is mostly slicer tail gates, whose charge sits above the NMOS threshold.

* stage 1
xs1p ck1 in vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ about 3 fF on rx_limit, like its own test load
xs1n ck1 in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2.5:1, equal edges into gate loads (406 and 159 uA/um at 1.2 V)
xs1pb ckb1 inb vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ mirrors xs1p
xs1nb ckb1 inb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirrors xs1n

* tie the phases after stage 1
xt1p ck1 ckb1 vdd vdd sg13_lv_pmos w=0.625u l=0.13u as=0.2125p ad=0.2125p ps=1.93u pd=1.93u $ a quarter of stage 1
xt1n ck1 ckb1 vss vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ a quarter of stage 1
xt1pb ckb1 ck1 vdd vdd sg13_lv_pmos w=0.625u l=0.13u as=0.2125p ad=0.2125p ps=1.93u pd=1.93u $ a quarter of stage 1
xt1nb ckb1 ck1 vss vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ a quarter of stage 1

* stage 2
xs2p ck2 ck1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ fan-out 3.2 from stage 1
xs2n ck2 ck1 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u $ 2.5:1
xs2pb ckb2 ckb1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ mirrors xs2p
xs2nb ckb2 ckb1 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u $ mirrors xs2n

* tie the phases after stage 2
xt2p ck2 ckb2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a quarter of stage 2
xt2n ck2 ckb2 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ a quarter of stage 2
xt2pb ckb2 ck2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a quarter of stage 2
xt2nb ckb2 ck2 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ a quarter of stage 2

* stage 3
xs3p ck3 ck2 vdd vdd sg13_lv_pmos w=25u l=0.13u ng=6 as=6p ad=4.75p ps=36.2133u pd=27.28u $ fan-out 3.1 from stage 2
xs3n ck3 ck2 vss vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ 2.5:1
xs3pb ckb3 ckb2 vdd vdd sg13_lv_pmos w=25u l=0.13u ng=6 as=6p ad=4.75p ps=36.2133u pd=27.28u $ mirrors xs3p
xs3nb ckb3 ckb2 vss vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ mirrors xs3n

* tie the phases after stage 3
xt3p ck3 ckb3 vdd vdd sg13_lv_pmos w=6.25u l=0.13u ng=2 as=2.125p ad=1.1875p ps=13.86u pd=7.01u $ a quarter of stage 3
xt3n ck3 ckb3 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ a quarter of stage 3
xt3pb ckb3 ck3 vdd vdd sg13_lv_pmos w=6.25u l=0.13u ng=2 as=2.125p ad=1.1875p ps=13.86u pd=7.01u $ a quarter of stage 3
xt3nb ckb3 ck3 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ a quarter of stage 3

* spine drivers
* Do not raise the ratio towards 2.5:1 here. Each 0.1 of ratio moves the high time by about 2 ps,
* and 2:1 puts it within 2 ps of half the period at all four corners.
xs4p ckrx ck3 vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u $ about 0.65 pF a side, 97 ps edges (10-90%) at typical
xs4n ckrx ck3 vss vss sg13_lv_nmos w=36u l=0.13u ng=18 as=7.44p ad=6.84p ps=47.44u pd=42.84u $ 2:1 balances the mid-rail crossings at the slicer load
xs4pb ckrxb ckb3 vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u $ mirrors xs4p
xs4nb ckrxb ckb3 vss vss sg13_lv_nmos w=36u l=0.13u ng=18 as=7.44p ad=6.84p ps=47.44u pd=42.84u $ mirrors xs4n

* tie the outputs
xt4p ckrx ckrxb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u $ a quarter of stage 4
xt4n ckrx ckrxb vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u $ a quarter of stage 4
xt4pb ckrxb ckrx vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u $ a quarter of stage 4
xt4nb ckrxb ckrx vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u $ a quarter of stage 4

* spine, 0.85 mm each way from the clock slot
cw_ckrx_north ckrx vss 170f
cw_ckrx_south ckrx vss 170f
cw_ckrxb_north ckrxb vss 170f
cw_ckrxb_south ckrxb vss 170f

* balance ckrxb against the clock inputs on ckrx
* The 16 deserialisers load ckrx alone, and rst_sync and the first cmos_div2 add 6 um of inverter
* gate, as much as four more deserialiser inputs. One replica with mult=20 stands for all of them.
xbal ckrxb vss vss vdd vss des_ckload mult=20
.ends
