* clock receiver threshold trim
.subckt rx_cktrim tr0 tr1 tr2 tr3 tr4 ref ckrx ckrxb ck dcd vdd vss

* bias branch
xrbias vdd nbias vss rppd w=0.5u l=192u b=0 $ about 100 kohm, 9.5 uA from vdd less one Vgs
xmbias nbias nbias vss vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=61.2u pd=43.8u $ W/L 20, weak inversion, a low gate voltage for the copy below
xmcopy pbias nbias vss vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=61.2u pd=43.8u $ 1:1 copy for the PMOS reference
xmpdiode pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=16 $ 16 units, one source unit is then 0.8 uA or 2 mV on ref

* Sink 16 source units from ref at all codes, so that code 16 leaves the mean of ref where
* rx_clkref puts it. The sink is copied from a source at the same drain voltage as the binary
* sources, because a copy of the bias branch came out 35% short of them.
xmsrcmid mid pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=16 $ as xmsrc4
xmmid mid mid vss vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=61.2u pd=43.8u $ weak inversion, so the sink is saturated from about 0.1 V
xmsink ref mid vss vss sg13_lv_nmos w=44u l=2u ng=4 as=11.66p ad=8.36p ps=65.2u pd=47.8u $ 11% wider than xmmid, which makes up for its drain at 0.1 V against 0.25 V

* binary sources
xmsrc0 src0 pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1 $ one unit, the 2 mV step
xmsrc1 src1 pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2 $ two units
xmsrc2 src2 pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4 $ four units
xmsrc3 src3 pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=8 $ eight units
xmsrc4 src4 pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=16 $ sixteen units, equal to the sink

* Steer each source to ref or to vss rather than switch it off, so that no source leaves saturation
* and no charge is dumped onto ref when a bit changes. The switches are NMOS because ref sits
* near 0.1 V, where a PMOS switch would not turn on.
xmon0 src0 tr0 ref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small for low charge on ref
xmoff0 src0 trb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xmon0
xmon1 src1 tr1 ref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmon0
xmoff1 src1 trb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmoff0
xmon2 src2 tr2 ref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmon0
xmoff2 src2 trb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmoff0
xmon3 src3 tr3 ref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmon0
xmoff3 src3 trb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmoff0
xmon4 src4 tr4 ref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 12.8 uA drops a few mV at most
xmoff4 src4 trb4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmon4

* code bit inverters
xmip0 trb0 tr0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum inverter, static code
xmin0 trb0 tr0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ P/N 2:1
xmip1 trb1 tr1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xmip0
xmin1 trb1 tr1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmin0
xmip2 trb2 tr2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xmip0
xmin2 trb2 tr2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmin0
xmip3 trb3 tr3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xmip0
xmin3 trb3 tr3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmin0
xmip4 trb4 tr4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xmip0
xmin4 trb4 tr4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmin0

* duty-cycle averages
* Two sections of 10 ns each settle to 2e-4 within the 14 logic cycles of a search step, while
* one 100 ns section lagged by a third of each step. Two sections also hold the ripple, which
* the synchronous logic clock would sample at one phase, to about 0.3 mV.
xravgfirst ckrx avgmid vss rppd w=0.5u l=19u b=0 $ 10 kohm, with 1 pF a 10 ns pole
xcavgfirst avgmid vss cap_cmim w=26u l=26u $ 1 pF
xravg avgmid avg vss rppd w=0.5u l=19u b=0 $ 10 kohm, second 10 ns pole
xcavg avg vss cap_cmim w=26u l=26u $ 1 pF
xravgfirstb ckrxb avgmidb vss rppd w=0.5u l=19u b=0 $ matches xravgfirst
xcavgfirstb avgmidb vss cap_cmim w=26u l=26u $ matches xcavgfirst
xravgb avgmidb avgb vss rppd w=0.5u l=19u b=0 $ matches xravg
xcavgb avgb vss cap_cmim w=26u l=26u $ matches xcavg

* Lift the ckrx average by half a trim step. The search keeps the last code at which the
* comparator answers 1, so without the lift the trimmed error lies between 0 and a whole step.
xmhalf avg pbias vdd vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.4 of a unit, 320 nA or 6.5 mV through 20 kohm, 2.7 ps of duty

* Amplify the averages ahead of the slicer. The slicer alone left 7 mV of offset in half the
* mismatch samples, 3 ps of duty, and a gain of about 12 here divides it down.
xmtail tail nbias vss vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=61.2u pd=43.8u m=2 $ two bias copies, about 19 uA
xmpair amplow avg tail vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 20 um2 a device for under 1 mV of offset, weak inversion for gm
xmpairb amphigh avgb tail vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ matches xmpair
xrload vdd amplow vss rppd w=0.5u l=77u b=0 $ 40 kohm, 0.4 V drop, gain about 12, slicer inputs near 0.8 V
xrloadb vdd amphigh vss rppd w=0.5u l=77u b=0 $ matches xrload

* Compare on the logic clock. amphigh rises with the ckrx average, so dcd is 1 while ckrx is
* high for longer than ckrxb.
xcompare amphigh amplow ck dcd dcdb vdd vss rx_slicer
xmloadp dcdn dcd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ balances the slicer's two outputs
xmloadn dcdn dcd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ P/N 2:1
xmloadbp dcdbn dcdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xmloadp
xmloadbn dcdbn dcdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches xmloadn
.ends rx_cktrim
