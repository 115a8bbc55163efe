# Serialiser hand-off with the drawn divider

With the extracted `cml_div2` in the hand-off deck, ck250 rose 97 ps later at slow and the setup margin at the
mux's retiming latch fell to 63.0 ps with 3 bit errors (140.5 ps and 1 error at slow_cold), against 150 ps. The
lane at slow and slow_cold then sent wrong bits (13 and 9 errors in 137). The drawn divider carries about 20 fF
of wiring on each of its four outputs against the 5 fF a side that the schematic's estimate gave, and each
latch output swings through its 3.4 kohm load, so every half period of the divider came out later.

The divider now runs at twice the current with half the load resistance: 6.5 um rppd loads (1.7 kohm), pairs of
12 um, force devices of 24 um, a 10.4 um tail in eight 1.3 um fingers, and the replica scaled with them (3 um
cascodes, a 2.6 um tail copy, a 23.5 um load). The swing and the common source stay where they were, and the
wiring's delay halves. On the schematic the hand-off at slow moved from 163.6 ps to 253.8 ps of setup, and at
fast the hold moved from 335 ps to 279.9 ps.

Runs: `signoff sim CONFIG handoff --corner C`, with CONFIG a copy of the lane's configuration that lists
`benches/handoff.sp` as a deck bench, with the mux and clock buffer extracted and the divider extracted or
schematic as stated.

With the divider drawn at the new sizes, each output carries 25.2 to 26.2 fF of wiring (from `signoff extract
signoff/cml_core.toml cml_div2`), and the hand-off deck with all three drawn cells extracted gives:

| Corner | Setup | Hold | Bit errors |
|---|---|---|---|
| typical | 456.7 ps | 499.3 ps | 0 |
| slow | 164.6 ps | 761.4 ps | 0 |
| slow_cold | 232.2 ps | 693.6 ps | 0 |
| fast | 638.3 ps | 328.7 ps | 0 |

Setup at slow stays 89 ps below the figure with the schematic divider, which is the cost of the drawn wiring.

## Still short in the lane

With the divider at twice the current and drawn again, the hand-off deck gave 164.6 ps of setup at slow, but the
lane at slow still sent one wrong bit and closed its pad eye (-9.9 mV), because the lane's rails and loads take
more of the margin than the deck's. The divider now takes ck1g Q ahead of the Q buffer (so does the reset
converter that times the divider's reset release), which takes the buffer's 80 to 93 ps out of the launch at
every corner. The hand-off deck with the three drawn cells then gives 275.1 ps of setup and 664.3 ps of hold at
slow, and 714.0 ps and 251.2 ps at fast. The I buffer's extra dummy mux input, which balanced the divider on the
Q buffer, is gone, so both buffers drive 16 mux clock inputs.
