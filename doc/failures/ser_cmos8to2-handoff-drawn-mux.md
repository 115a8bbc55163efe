# Serialiser hand-off with the drawn mux

With the extracted `cml_mux2` in the hand-off deck, the setup margin at the mux's retiming latch fell from
163.6 ps to 149.3 ps at slow, under the 150 ps of the `serialiser_setup` row. The drawn mux adds about 9 fF of
wiring to each data input (d0, d1 and their inverters' outputs), and the serialiser's output stage reached its
crossing 14 ps later.

A larger output stage made it worse: 3 um and 9 um devices gave 117.8 ps and two bit errors, because the stage's
gates load the pass-gate node m, which is the slow part of the path. A smaller stage is faster on the whole
path. The output stage is now 1.5 um NMOS and 4.5 um PMOS (6 um reset PMOS).

| Output stage (NMOS / PMOS) | Setup at slow | Hold at slow |
|---|---|---|
| 2 / 6 um, schematic mux | 163.6 ps | 757.4 ps |
| 2 / 6 um, drawn mux and clock buffer | 148.5 ps | 772.4 ps |
| 3 / 9 um | 117.8 ps (2 bit errors) | 793.7 ps |
| 1.5 / 4.5 um | 157.9 ps | 767.2 ps |
| 1 / 3 um | 154.6 ps | 774.9 ps |

With 1.5 / 4.5 um the other corners give 449.2 / 505.1 ps (typical), 234.7 / 697.1 ps (slow_cold) and
629.8 / 335.2 ps (fast), setup / hold. Runs: `signoff sim CONFIG handoff --corner C`, with CONFIG a copy of the
lane's configuration that lists `benches/handoff.sp` as a deck bench and gives `cml_mux2` and `cml_clkbuf` their
layouts (the divider still a schematic).
