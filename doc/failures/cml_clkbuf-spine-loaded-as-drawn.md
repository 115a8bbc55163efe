# cml_clkbuf: swing under margin with the spine loaded as drawn

The clock spine runs 0.85 mm each way from the clock buffer, 1.7 mm a phase. The decks coupled its two strips
with 64 fF, which is the figure for 0.85 mm, and the fifteen mux clock loads on each spine were `cml_ckload`
replicas with no wiring, while the drawn mux carries 14.7 fF on ckp and 18.0 fF on ckn. The divider bench loaded
the same spine with fifteen extracted muxes, so two benches saw different loads.

The decks now couple the strips with 71 fF, which is 0.075 fF/um over 1.7 mm less the 16 muxes' 47.4 um of strip
that their own extracted wiring holds. Each replica carries the extracted mux's clock wiring (9.58 fF from ckp
and 12.90 fF from ckn to vss, 5.13 fF between them), multiplied with the replica. The lane, the hand-off deck and
the unit decks of the clock buffer and the divider load the spine this way, and the divider bench keeps its
fifteen extracted muxes, which carry the same wiring.

## Case

The clock buffer's unit deck (`benches/cml_clkbuf.sp`) on the extracted netlists of the three drawn cells,
assembled as `design/em_currents.py` assembles them, with the buffer of commit fa852e1 (110 ohm loads, 120 um
input pair, 320 um tail):

| Loads | Corner | clkbuf_swing_mv |
|---|---|---|
| 64 fF coupling, replicas without wiring | slow | 582.2 |
| 71 fF coupling, replicas with the mux's wiring | slow | 534.7 |
| 71 fF coupling, replicas with the mux's wiring | slow_cold | 542.6 |

The row asks for at least 550 mV, and the buffer must keep 580 mV at slow and slow_cold. The bias loop holds the
DC swing at 0.55 vdd (627 mV at slow), so the loss is settling. With about 1.4 pF a side and 110 ohm, the
outputs do not settle within a 500 ps half period.

## Fix

The buffer takes 1.5 times the current into loads two thirds as large, so that the DC swing stays where the
replica sets it and the time constant falls by a third. The replica and its 880 ohm load are unchanged, and the
tail and input pair grow to twelve times its devices:

| Device | Before | After |
|---|---|---|
| loads xrp, xrn | 8 um rppd, 110 ohm | 12 um rppd, 73 ohm |
| input pair xmp, xmn | 120 um, 32 fingers | 180 um, 48 fingers |
| tail xmt | 320 um, 8 units of 40 um | 480 um, 12 units of 40 um |
| tail current at slow | 5.95 mA | 8.57 mA |

A smaller step, 88 ohm with a 400 um tail, reached 588.3 mV at slow on the schematics with the new loads, too
close to margin once extraction takes its 8 to 10 mV. The step taken gives 615.2 mV there.

The cell is redrawn 96.0 um wide and 45.5 um tall (78.0 by 43.5 um before). The rails grow from Metal1 to Metal3
at 4 um to Metal1 to Metal5 at 5 um, because the rail current divides among its layers by sheet conductance and
Metal1, which takes the largest share for its limit, would otherwise exceed its limit at fast.

With the redrawn cell extracted, the same deck gives 606.6 mV at slow and 614.9 mV at slow_cold (working tree of
commit 041bb8b). The figures of `signoff sim signoff/lane.toml txblocks` at every corner are in the layout notes.
