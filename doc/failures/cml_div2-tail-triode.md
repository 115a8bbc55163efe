# cml_div2: tails in deep triode at slow

With 2 um sense, hold and clock pairs, the common source of each latch sat at 0.12 V at slow with 1 GHz in, and the bias loop ran out of range, with the replica at 0.574 V against a 0.547 V target and the tail gate at 0.92 V. The pairs now are 6 um, the force devices 12 um and the quarter-size replica pairs 1.5 um. The common source sits at 0.33, 0.29, 0.23 and 0.37 V (typical, slow, slow_cold, fast) and the loop holds its target.

Runs: a scratch deck of the divider behind a 0.6 V bench clock at slow (0.124 V with 2 um pairs, 0.32 V with 6 um and 0.34 V with 8 um), then `benches/cml_div2.sp` at the four corners (figure `div_common_source_v`). Schematic.
