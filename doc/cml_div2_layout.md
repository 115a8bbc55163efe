# CML divider layout

cml_div2 is drawn by layout/cml_div2.py from the kit's own device layouts and is 57.72 um wide and
50.68 um tall. The master latch is on the west side, the bias in the middle and the slave on the
east side, so the clocks come in at the west edge and the outputs leave at the east edge towards
the converters. Both latches are one drawing placed twice. You build it with `make layout`, which
writes build/gds/cml_div2.gds.

## Ports

| Port | Metal | Edge |
|---|---|---|
| ckp, ckn | Metal3 | west |
| rst | Metal2 | west |
| i_p, i_n, q_p, q_n | Metal2 | east |
| vdd | Metal1 rail 2 um wide with Metal3 above, pin on Metal3 | top |
| vss | Metal1 rail 2 um wide with Metal3 above, pin on Metal3 | bottom |

## Latch

Each latch has five rows of NMOS from the bottom up: tail, clock pair, force pair, hold pair and
sense pair, with the two load resistors on top. Every device of a pair is split into two units
placed A B B A, with a dummy at each end of the row whose gate, source and drain are tied to vss.
The sense, hold and clock units are 3 um single fingers. The force device xmf and its partner xmfd
(gate on vss) are two 6 um units each, placed the same way. The tail is two units of two 1.3 um
fingers, each finger a copy of the replica's. The loads are two 13 um rppd bars side by side with a
dummy bar at each end, both ends of a dummy on vdd. A Metal1 strip with ptap1 ties runs up each
side of the latch from the vss rail.

Gates rise on Metal1 and drains on Metal2 to Metal3 tracks in the channel above their row, and
sources drop on Metal2 to a track below. Each net's tracks are joined by one vertical Metal4 trunk,
1.1 um from the next. The rows on qp and qn (force, hold, sense) sit next to the loads, so that
their trunks are short.

## Bias

The bias sits between the latches. Its replica transistor xmrt is in the row of the two tails and
level with them. Above it are the cascodes, the error amplifier pair and the PMOS mirror pair (both
pairs A B B A with dummies), the mirror in an NWell with ntap1 ties to vdd. The well is kept under
3 um tall, because a taller well makes the kit generate a buried layer that notches against the
ntap's own. The 8 um cap_cmim is beside the rows, its top plate on bias and its bottom plate on vss.
The long rppd bars are folded into straight segments joined by Metal1 at their heads: xrrep
(47 um) in 4 segments, xrtop (65 um) in 5, xrbot (60 um) in 4 and xras (24.8 um) in 2. Each
segment adds the kit's head resistance at both ends (35 ohm um each), which raises each bar by
at most 1.7%.

## Wiring between the latches

The four output wires run on Metal5 across the loads, 3 um apart, from the master to the east
edge. Each has one output trunk and one input trunk (i_p: master qp and slave dp, q_p: slave qp
and master dn, and so on), and every one of these trunks runs up to the top wire, so I and Q carry
the same metal. The clocks run on Metal5 from the west edge, 1.8 um apart, ckp to the master's
sampling pair and the slave's holding pair and ckn the other way round. rst reaches the slave's
force gate, and the master's force gate is tied to vss.

Wiring capacitance of the extracted cell (build/extracted/cml_div2.spice, after
`signoff extract signoff/cml_core.toml cml_div2`):

| Net | Total (fF) | To its complement (fF) |
|---|---|---|
| i_p | 20.1 | 5.0 |
| i_n | 19.7 | 5.0 |
| q_p | 19.5 | 5.0 |
| q_n | 20.2 | 5.0 |
| ckp | 9.2 | 3.3 |
| ckn | 9.2 | 3.3 |
| master tail | 13.7 | |
| master sense | 8.6 | |
| master hold | 8.3 | |
| bias | 24.4 | |

## Results

The figures come from `signoff sim CONFIG BENCH --corner CORNER`, with `--schematic` for the
schematic column. CONFIG is signoff/cml_core.toml with cml_clkbuf and cml_mux2 left as schematics
(`layout = ""`) and benches/cml_div2.sp added as bench cml_div2. cml_clkbuf, cml_mux2,
cml_ckload, cml_bias and cml2cmos are schematics in both columns.

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| divider fmax_ghz | typical | 3.0 | 2.5 |
| divider fmax_ghz | slow | 2.5 | 2.0 |
| divider fmax_ghz | slow_cold | 3.0 | 2.0 |
| divider fmax_ghz | fast | 3.5 | 2.5 |
| cml_div2_swing_mv | typical | 688.4 | 657.9 |
| cml_div2_swing_mv | slow | 623.7 | 589.2 |
| cml_div2_swing_mv | slow_cold | 662.1 | 628.9 |
| cml_div2_swing_mv | fast | 735.4 | 702.9 |
| cml_div2_iq_spacing_ps | typical | 500.02 | 501.89 |
| cml_div2_iq_spacing_ps | slow | 500.01 | 501.83 |
| cml_div2_iq_spacing_ps | slow_cold | 500.02 | 502.10 |
| cml_div2_iq_spacing_ps | fast | 500.04 | 501.96 |
| cml_div2_supply_ma | typical | 0.483 | 0.476 |
| cml_div2_supply_ma | slow | 0.396 | 0.390 |
| cml_div2_supply_ma | slow_cold | 0.406 | 0.399 |
| cml_div2_supply_ma | fast | 0.579 | 0.569 |
| div_common_source_v | typical | 0.315 | 0.316 |
| div_common_source_v | slow | 0.273 | 0.271 |
| div_common_source_v | slow_cold | 0.227 | 0.222 |
| div_common_source_v | fast | 0.364 | 0.369 |

cml_div2_period_ns is 2 and both first-edge figures are 1 at every corner, schematic and
extracted. The divider sweep steps by 0.5 GHz, so fmax_ghz is the last step that divides.
