# Drawn CML core

The CML clock buffer, the CML divide-by-two and the CML final mux are drawn, extracted and simulated in the lane as
extracted netlists. Each is drawn by one gdstk script in `layout/` from the kit's own device layouts (the SG13_dev
PCells, read in by `layout/kit.py`), with contacts, wires and labelled pins by coordinates. `make layout` writes
`build/gds/CELL.gds`, and `python3 layout/plot.py` draws the plot below from those files.

![Drawn CML core](layout.png)

| Cell | Size | Area | Where it sits |
|---|---|---|---|
| cml_clkbuf | 78.0 x 43.5 um | 3393 um² | clock slice, beside the clock pad, one for I and one for Q |
| cml_div2 | 70.0 x 44.2 um | 3091 um² | clock slice, beside the Q buffer |
| cml_mux2 | 50.0 x 47.4 um | 2370 um² | every transmit slice, and the clock wire's slice |

`signoff/cml_core.toml` signs the three cells off as an analog block: zero DRC errors in the kit's deck, an LVS
match, extraction, and the divider row on the extracted netlists at the lane's four corners. `signoff/lane.toml`
gives the three cells the same layouts, so the lane, the transmit blocks and its own divider bench simulate the
extracted netlists at every corner, and the tables below compare them with the schematics.

## Floorplan

Pads sit in one column at 100 um pitch, and each slice is 100 um by 300 um. The two clock buffers sit beside the
clock pad and start the clock spine, which runs 0.85 mm each way on TopMetal1 over the transmit slices. The
buffer's outputs are two TopMetal1 strips, 5 um wide, across the cell's whole height, so the spine leaves from
both ends. In each transmit slice the mux's clock inputs are two TopMetal1 strips, 2 um wide, across its height,
which are the pieces of the spine that pass over the slice. The divider sits beside the Q buffer and takes its
clock on Metal3 at its west edge.

Wires outside the drawn cells stay as estimated loads in the decks, at 0.2 fF/um:

| Wire | Length | Load |
|---|---|---|
| clock spine, each phase | 0.85 mm each way | 340 fF a side |
| mux output to its converter | 20 um | 4 fF a side |
| divider output to its converter | 25 um | 5 fF a side |

## Ports

| Cell | Port | Metal | Edge |
|---|---|---|---|
| cml_clkbuf | inp, inn | Metal3 | east |
| cml_clkbuf | outp, outn | TopMetal1, 5 um strips | full height |
| cml_div2 | ckp, ckn | Metal3 | west |
| cml_div2 | rst | Metal2 | west |
| cml_div2 | i_p, i_n, q_p, q_n | Metal2 | east |
| cml_mux2 | d0, d1 | Metal2 | west |
| cml_mux2 | ckp, ckn | TopMetal1, 2 um strips | full height, east |
| cml_mux2 | outp, outn | Metal2 | east |
| all | vdd, vss | Metal3 over Metal1 rails | top and bottom |

## Matching

Every device of a differential pair is split into units placed A B B A, with a dummy unit at each end of the row
whose gate, source and drain are on vss. Load resistors are rppd bars side by side, with a dummy bar at each end
that has both heads on vdd. Each bias replica sits in the row of the tails that it copies. Long rppd bars are
folded into straight segments joined by Metal1 at their heads. Each segment adds the kit's head resistance at both
ends, which raises a bar by at most 1.7%.

| Cell | Devices | Scheme |
|---|---|---|
| cml_clkbuf | input pair, 120 um each | 4 units of 30 um a side, A B B A A B B A, dummies at both ends |
| cml_clkbuf | tail, 320 um, and its 40 um replica | one row of 40 um units, replica at one end, dummies |
| cml_clkbuf | loads, 110 ohm | dummy, xrp, xrn, dummy |
| cml_div2 | sense, hold and clock pairs, 12 um | 6 um units of two fingers, A B B A, dummies |
| cml_div2 | force device and its partner, 24 um | 12 um units of four fingers, A B B A, dummies |
| cml_div2 | tail, 10.4 um | eight 1.3 um fingers in four units, each a copy of the replica's two-finger unit |
| cml_div2 | loads, 6.5 um bars | dummy, xrp, xrn, dummy |
| cml_mux2 | every pair of the latches and the selector, 8 um | 4 um units, A B B A, dummies |
| cml_mux2 | three tails, 16 um | one row, the replica's tail beside them |
| cml_mux2 | loads | dummy, xrp, xrn, dummy, for each stage |

The divider's two latches are one drawing placed twice. The four output wires run on Metal5, 3 um apart, and each
has one output trunk and one input trunk up to its wire, so I and Q carry the same metal (51.4 fF and 51.1 fF in
all). The mux keeps the two halves of each differential link 1.8 to 2.6 um apart, which cut the extracted clock to
output delay from 69.1 ps to 61.9 ps at typical against the first, tighter drawing.

## Extracted wiring

Wiring capacitance of the critical nets, from `signoff extract signoff/cml_core.toml CELL` (build/extracted/
CELL.spice, capacitance only). Total is to every other net, including the complement.

| Cell | Net | Total | To its complement |
|---|---|---|---|
| cml_clkbuf | outp / outn | 41.1 / 38.3 fF | |
| cml_clkbuf | inp / inn | 16.3 / 17.4 fF | |
| cml_clkbuf | tail | 77.1 fF | |
| cml_clkbuf | bias | 51.4 fF | |
| cml_div2 | i_p / i_n | 26.2 / 25.3 fF | 5.9 fF |
| cml_div2 | q_p / q_n | 25.2 / 26.0 fF | 5.8 fF |
| cml_div2 | ckp / ckn | 11.2 / 11.3 fF | 3.9 fF |
| cml_div2 | master tail | 23.0 fF | |
| cml_mux2 | ckp / ckn | 14.8 / 18.1 fF | 5.2 fF |
| cml_mux2 | outp / outn | 12.2 / 10.4 fF | 1.3 fF |
| cml_mux2 | latch 0 out, l0p / l0n | 16.3 / 13.8 fF | 2.8 fF |
| cml_mux2 | d0 / d1 | 9.1 / 12.1 fF | |

Total wiring capacitance (signoff's pex figure): 251 fF in cml_clkbuf.

## Schematic against extracted

### Divider

`signoff run signoff/cml_core.toml` in the CI run on commit c6521ee (extracted, SIGNOFF PASS) against `signoff sim
signoff/cml_core.toml divider --corner C --schematic` on commit b33968f (the same cells and deck). The divider is
driven on ck1g from the 50 ohm source, beside the clock buffer and its 16 mux loads, and loaded by the input stages
of its converters. The sweep stops at 4.0 GHz, so 4.0 means at least 4.0. Swing and I to Q are at 1 GHz in.

| Figure | Corner | Schematic | Extracted | Difference |
|---|---|---|---|---|
| fmax_ghz (at least 1.5) | typical | 4.0 | 3.5 | at least -0.5 |
| fmax_ghz | slow | 4.0 | 3.0 | at least -1.0 |
| fmax_ghz | slow_cold | 4.0 | 3.0 | at least -1.0 |
| fmax_ghz | fast | 4.0 | 4.0 | |
| swing_mv, a side | typical | 700.9 | 674.8 | -26.1 |
| swing_mv | slow | 644.8 | 621.7 | -23.1 |
| swing_mv | slow_cold | 680.4 | 658.0 | -22.4 |
| swing_mv | fast | 740.8 | 712.7 | -28.1 |
| iq_spacing_ps | typical | 500.03 | 501.04 | +1.01 |
| iq_spacing_ps | slow | 500.02 | 501.01 | +0.99 |
| iq_spacing_ps | slow_cold | 500.04 | 501.27 | +1.23 |
| iq_spacing_ps | fast | 500.04 | 500.93 | +0.89 |

### Clock buffer and mux in the transmit blocks

The txblocks bench of the CI run on commit c6521ee (extracted) against the CI run on commit fcc9ae6 (schematic,
the same cells). The clock buffer's swing is at the far end of the estimated 340 fF spine, and the mux's at its
latch outputs at 2 Gb/s; both rows ask for at least 550 mV.

| Figure | Corner | Schematic | Extracted | Difference |
|---|---|---|---|---|
| clkbuf_swing_mv | typical | 649.9 | 643.0 | -6.9 |
| clkbuf_swing_mv | slow | 602.1 | 595.4 | -6.7 |
| clkbuf_swing_mv | slow_cold | 609.7 | 602.3 | -7.4 |
| clkbuf_swing_mv | fast | 693.6 | 687.1 | -6.5 |
| mux_latch_swing_mv | typical | 614.2 | 605.1 | -9.1 |
| mux_latch_swing_mv | slow | 570.4 | 563.1 | -7.3 |
| mux_latch_swing_mv | slow_cold | 576.5 | 566.1 | -10.4 |
| mux_latch_swing_mv | fast | 652.1 | 646.9 | -5.2 |

The unit decks of the two cells, each with only that cell extracted (`signoff sim` of a copy of this
configuration, schematic and extracted at each corner):

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| cml_clkbuf_delay_ps, schematic / extracted | 83.8 / 86.2 | 89.8 / 92.6 | 88.2 / 91.1 | 78.8 / 80.9 |
| cml_clkbuf_duty_pct, schematic / extracted | 49.99 / 50.00 | 50.00 / 50.00 | 49.99 / 50.00 | 50.00 / 50.00 |
| cml_mux2_ck_to_out_ps, schematic / extracted | 51.4 / 61.9 | 57.7 / 70.0 | 55.0 / 65.9 | 46.6 / 55.8 |
| cml_mux2_swing_v, schematic / extracted | 0.682 / 0.670 | 0.637 / 0.623 | 0.650 / 0.636 | 0.724 / 0.708 |
| cml_mux2_bit_errors, schematic / extracted | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |

### Lane

The README compares the lane on the extracted core (CI run on commit c6521ee, 131 to 137 PRBS7 bits a corner)
with the same lane on the schematics of the three cells at every corner. Both send every bit right; the eye height
moves by less than 0.4 mV and the slicer clock edge by 0.4 to 4.5 ps. The serialiser's hand-off setup at the
mux's retiming latch is 272 ps at slow with the extracted cells against 150 ps, after the divider was doubled and
taken ahead of the Q buffer (`doc/failures/cml_div2-handoff-delay.md`); the first extracted lane, with the divider
at the study's current, sent 13 and 9 wrong bits at slow and slow_cold.

## Design failures

The notes in `doc/failures/` give the cause and fix of each failure met while drawing and returning the cells to
the lane: `cml_mux2-layout-rules.md`, `cml_mux2-layout-coupling.md`, `cml_div2-output-wiring.md`,
`cml_div2-tail-fingers.md`, `cml_div2-handoff-delay.md`, `cml_div2-handoff-fast-operating-point.md`,
`ser_cmos8to2-handoff-drawn-mux.md`, `deck-wire-loads-one-node-off.md`, and the section on the drawn core in
`lane-operating-point-divergence.md`.
