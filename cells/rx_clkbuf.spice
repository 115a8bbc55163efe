* Receive clock tree
.subckt rx_clkbuf in inb ckrx ckrxb vdd vss

* Four inverting stages keep ckrx in phase with in. Stages 1 to 3 share one P/N ratio, so their
* rise and fall mismatch cancels in pairs at every corner. Stage 4 has its own ratio because its
* load is mostly slicer tail gates, whose charge sits above the NMOS threshold.

* stage 1
xs1p ck1 in vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ about 4 fF on rx_limit, as the first tree
xs1n ck1 in vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 2.5:1, equal edges into gate loads (406 and 159 uA/um at 1.2 V)
xs1pb ckb1 inb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ mirrors xs1p
xs1nb ckb1 inb vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ mirrors xs1n

* tie the phases after stage 1
xt1p ck1 ckb1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ a quarter of stage 1
xt1n ck1 ckb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ a quarter of stage 1
xt1pb ckb1 ck1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ a quarter of stage 1
xt1nb ckb1 ck1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ a quarter of stage 1

* stage 2
xs2p ck2 ck1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ fan-out 3.3 from stage 1
xs2n ck2 ck1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2.5:1
xs2pb ckb2 ckb1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ mirrors xs2p
xs2nb ckb2 ckb1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ mirrors xs2n

* tie the phases after stage 2
xt2p ck2 ckb2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ a quarter of stage 2
xt2n ck2 ckb2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter of stage 2
xt2pb ckb2 ck2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ a quarter of stage 2
xt2nb ckb2 ck2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter of stage 2

* stage 3
xs3p ck3 ck2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ fan-out 3.2 from stage 2
xs3n ck3 ck2 vss vss sg13_lv_nmos w=12.8u l=0.13u ng=6 as=3.072p ad=2.432p ps=19.9467u pd=15.08u $ 2.5:1
xs3pb ckb3 ckb2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ mirrors xs3p
xs3nb ckb3 ckb2 vss vss sg13_lv_nmos w=12.8u l=0.13u ng=6 as=3.072p ad=2.432p ps=19.9467u pd=15.08u $ mirrors xs3n

* tie the phases after stage 3
xt3p ck3 ckb3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ a quarter of stage 3
xt3n ck3 ckb3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u $ a quarter of stage 3
xt3pb ckb3 ck3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ a quarter of stage 3
xt3nb ckb3 ck3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u $ a quarter of stage 3

* spine drivers
* Keep the ratio near 2:1. Each 0.1 of ratio moves the high time by about 2 ps, and 2.1:1
* holds it within 1.1 ps of half the period at all four corners.
xs4p ckrx ck3 vdd vdd sg13_lv_pmos w=100u l=0.13u ng=25 as=19.6p ad=19.6p ps=113.8u pd=113.8u $ about 0.7 pF a side, 87 ps edges (10-90%) at typical
xs4n ckrx ck3 vss vss sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u $ 2.1:1 balances the mid-rail crossings at the slicer load
xs4pb ckrxb ckb3 vdd vdd sg13_lv_pmos w=100u l=0.13u ng=25 as=19.6p ad=19.6p ps=113.8u pd=113.8u $ mirrors xs4p
xs4nb ckrxb ckb3 vss vss sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u $ mirrors xs4n

* tie the outputs
xt4p ckrx ckrxb vdd vdd sg13_lv_pmos w=25u l=0.13u ng=6 as=6p ad=4.75p ps=36.2133u pd=27.28u $ a quarter of stage 4
xt4n ckrx ckrxb vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ a quarter of stage 4
xt4pb ckrxb ckrx vdd vdd sg13_lv_pmos w=25u l=0.13u ng=6 as=6p ad=4.75p ps=36.2133u pd=27.28u $ a quarter of stage 4
xt4nb ckrxb ckrx vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ a quarter of stage 4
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
