# des2to8: ck500r changed too late for the ckrx low phase

The held-pair window is open while ckrx and ck500r are both low, so ck500r has to change before ckrx falls. With ck500r on its full spine (340 fF of wire and sixteen deserialiser inputs, driven through a spine driver after `cmos_div2`), ck500r changed 332 ps after a ckrx rise at typical and 452 ps at slow, leaving 162 ps and 32 ps before ckrx fell.

Each deserialiser now retimes ck500r with a two-latch flip-flop on its own ckrx rise and drives the window from the retimed copy, which is stable over a whole ckrx period. ck500r then has to settle before the next ckrx rise instead of the next fall. The margin before that rise is 662 ps at typical and 532 ps at slow, with 332 ps and 452 ps after the rise before it. The word order and latency are unchanged (no bit error, 5 pairs).

Runs: `benches/des2to8.sp` at typical and slow (figures `handoff_des_ck500r_setup_ps` and `handoff_des_ck500r_hold_ps`), before and after the change. Schematic.
