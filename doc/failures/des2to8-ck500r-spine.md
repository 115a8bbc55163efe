# des2to8: ck500r changed too late for the ckrx low phase

The held-pair window is open while ckrx and ck500r are both low, so ck500r has to change before ckrx falls. With ck500r on its full spine (340 fF of wire and sixteen deserialiser inputs, driven through the tapered output stage of `cmos_div2`), ck500r changed 332 ps after a ckrx rise at typical and 452 ps at slow, leaving 162 ps and 32 ps before ckrx fell.

Each deserialiser now retimes ck500r with a two-latch flip-flop on its own ckrx rise and drives the window from the retimed copy, which is stable over a whole ckrx period. ck500r then has to settle before the next ckrx rise instead of the next fall. The word order and latency are unchanged (no bit error, 5 pairs). The table gives the margins of ck500r against the ckrx rises around each of its changes, and of ck250r against the pair and held-pair nodes that its latches take.

| Corner | ck500r setup (ps) | ck500r hold (ps) | ck250r setup (ps) | ck250r hold (ps) |
|---|---|---|---|---|
| typical | 662 | 332 | 428 | 480 |
| slow | 532 | 452 | 611 | 243 |
| slow_cold | 544 | 442 | 521 | 262 |
| fast | 750 | 247 | 314 | 622 |

Runs: `benches/des2to8.sp` at typical and slow before the change and at the four corners after it (figures `handoff_des_ck500r_setup_ps`, `handoff_des_ck500r_hold_ps`, `handoff_des_ck250r_setup_ps` and `handoff_des_ck250r_hold_ps`). Schematic.
