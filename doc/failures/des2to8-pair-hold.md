# des2to8: held pair sampled while the pair stage moved

The first latch version held every second pair in a latch that closed on ck500r falling. The pair stage (o0, e0) is open while ckrx is high and settles 170 to 240 ps after a ckrx rise, while ck500r falls about 300 ps after the same rise, so the held pair was caught part-way through its change and the older pair of each half-word came out wrong. The held pair is now taken in a window where ckrx and ck500r are both low, when the pair stage is closed, and the window shuts one NAND delay after ckrx rises. The change also removed two latches from the ck500r stage.

Shown by benches/des2to8.sp at the typical corner with the real rst_sync and cmos_div2 chain (des2to8_bit_errors = 6 of 48, then 0).
