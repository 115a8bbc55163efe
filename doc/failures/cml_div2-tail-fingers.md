# cml_div2: swing fell on the extracted divider

Each latch tail is drawn as four 1.3 um fingers, each a copy of the replica's finger in the bias
(xmrt), so that the tails copy the replica at exactly four times its current. The schematic had
the tail as one 5.2 um finger, which carried about 10% more than four replica fingers. With the
drawn tails the extracted divider swung 545 mV per side at slow against 623 mV for the
schematic, and drew 0.356 mA against 0.396 mA. The schematic now gives the tails and the other
split devices their drawn finger counts (ng), and the replica resistor xrrep is 47 um instead of
52.7 um, which restores 624 mV at slow on the schematic and gives 592 mV on the extraction.

The runs that showed it were `signoff sim CONFIG cml_div2 --corner slow` on the extraction
(cml_div2_swing_mv = 545.35) and with `--schematic` (623.04), and the same schematic run with
xmt given ng=4 (576.7). CONFIG is signoff/cml_core.toml with cml_clkbuf and cml_mux2 left as
schematics (`layout = ""`) and benches/cml_div2.sp added as bench cml_div2.
