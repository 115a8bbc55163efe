# cml_div2 layout: output wiring slowed the divider

The first drawing of cml_div2 ran the four output wires (i_p, i_n, q_p, q_n) on Metal5 1 um
apart between vdd shields across the whole cell, put the force row at the bottom of each latch,
and spaced the Metal4 trunks at 0.6 um. Each output then carried about 22 fF of wiring, 3.7 fF
of it to its own complement, and the extracted divider divided only 1.5 GHz at the slow corner
against 2.5 GHz for the schematic. The force row now sits next to the hold and sense rows, so
the qp and qn trunks are shorter, the trunks are 1.1 um apart with the outputs between quiet
nets, and the output wires are 3 um apart without shields. Each output now carries about 19 fF,
and the extracted divider reaches 2.0 GHz at slow and slow_cold.

The run that showed it was `signoff sim CONFIG divider --corner slow` (fmax_ghz = 1.5) on the
first drawing, where CONFIG is signoff/cml_core.toml with cml_clkbuf and cml_mux2 left as
schematics (`layout = ""`).
