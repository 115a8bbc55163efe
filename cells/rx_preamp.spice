* receiver preamplifier
.subckt rx_preamp in ref outp outn vdd vss

* target load drop
xrtop vdd target vss rppd w=0.5u l=81u b=0 $ with xrbot about 0.3 vdd, 0.34 V at slow
xrbot target vss vss rppd w=0.5u l=34.5u b=0 $ about 20 uA in the divider

* replica half circuit
* The loop holds an eighth-size copy of one load at the target, so each load drops the same
* voltage at every corner and the input pair keeps its saturation margin at 0 V input.
xmrep rep nbias vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ an eighth of xmtail, a quarter of one side
xrrep rep vss vss rppd w=0.5u l=11u b=0 $ four times xrloadp, so the replica drop equals the load drop

* loop amplifier
xrabias abias vss vss rppd w=1u l=48u b=0 $ 18 uA at slow to 33 uA at fast for the amplifier
xmabias abias abias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ L 1u mirror reference
xmatail atail abias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of xmabias
xmarep amirror rep atail vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS pair for the 0.34 V input level, L 1u for low offset
xmatarget nbias target atail vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xmarep
xmamirror amirror amirror vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror load
xmaout nbias amirror vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmamirror
xcloop nbias vdd cap_cmim w=14u l=14u $ 300 fF, dominant pole of the loop

* tail
xmtail tail nbias vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 416 uA at slow and slow_cold, 496 typical, 594 fast in the receive bench

* input pair
xmin outn in tail vdd sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ 64u for gain 3 at slow, L 0.13u for bandwidth
xmref outp ref tail vdd sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ identical to the input device so both wires share one cell

* Couple the input edge into the tail so that the tail follows the input common mode at once.
* Without it the tail slews on its own capacitance and shortens the high time at the slow corners.
xcfeed in tail cap_cmim w=3.8u l=3.8u $ 22 fF, about the tail capacitance, trimmed for duty cycle over corners

* loads
xrloadp outp vss vss rppd w=2u l=11u b=0 $ 1.5 kohm
xrloadn outn vss vss rppd w=2u l=11u b=0 $ matches xrloadp
.ends rx_preamp
