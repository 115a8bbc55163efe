# clock_trim, attempt 2

The design is `rx_cktrim` with a detector of the spacing of the two rises in front of the present averages. A pulse of three inverters' length on each rise of ckrx sets a NAND latch and one on each rise of ckrxb resets it, and two inverters (4 um and 2 um) drive the two averages from the latch, so that the first average is high from a ckrx rise to the next ckrxb rise. The NAND gates were 2 um devices at minimum length, the two halves mirror images. The DAC, the lift, the pair and the slicer were unchanged. The `clockedge` bench took the search's input from the two latch outputs in place of ckrx and ckrxb.

The runs were `signoff sim -j 1 signoff/lane.toml clockedge --corner CORNER --samples 0` (schematic).

| Corner | trim_code | clock_offset_ps | Duty error (ps) | Spacing error (ps) | Input at the found code and the next (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| slow_cold | 14 | 14.9 | 10.7 | 9.2 | +36.5, -26.4 | 224 |
| fast | 15 | 11.6 | 10.4 | 9.9 | +21.7, -12.1 | 233 |

The search ended on the same codes as the present cell, with the same errors. One code moved the detector's input by 34 to 63 ps, where the rises moved by about 10 ps. A transient at fast and code 15 shows why: the latch's outputs took 137.5 and 143.6 ps from the rise that sets them through four gates, and 90.0 and 85.7 ps through three, because ckrx and ckrxb reach the gates' thresholds with different edges. That parts the two averages by 10.4 ps on its own at a corner without mismatch, and both outputs sit low for about 50 ps around each change of the latch. The detector also raised the bench's CPU time by half. It was not kept, and the `cktrim` bench, which builds its table and its clocked check on duty inputs, was not changed for it.

A spacing detector would need inputs that switch at the same level as the slicers' clock inputs and a latch whose two outputs change together, for example a sense-amplifier flip-flop pair clocked by the two phases, before it can be compared with the present trim.
