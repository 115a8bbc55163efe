* receiver preamplifier
.subckt rx_preamp in ref outp outn vdd vss

* bias branch
xrbias nbias vss vss rppd w=1u l=48u b=0 $ about 55 uA reference from vdd less one Vsg
xmbias nbias nbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ L 0.5u so the mirror tracks the tail at its low Vsd

* tail
xmtail tail nbias vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ x10 mirror, about 450 uA at typical, 330 uA at slow

* input pair
xmin outn in tail vdd sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ gm/ID about 12 at 225 uA for gain 3 at slow, L 0.13u for bandwidth
xmref outp ref tail vdd sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ identical to the input device so both wires share one cell

* Couple the input edge into the tail so that the tail follows the input common mode at once.
* Without it the tail slews on its own capacitance and shortens the high time at the slow corners.
xcfeed in tail cap_cmim w=3.8u l=3.8u $ 22 fF, about the tail capacitance, trimmed for duty cycle over corners

* loads
xrloadp outp vss vss rppd w=2u l=13.5u b=0 $ 1.8 kohm, about 0.3 V drop, keeps the pair saturated at 0 V common mode
xrloadn outn vss vss rppd w=2u l=13.5u b=0 $ matches xrloadp
.ends rx_preamp
