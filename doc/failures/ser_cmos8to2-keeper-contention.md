# ser_cmos8to2: latch keeper stronger than the write path

The smaller serialiser stores every bit in a latch whose level is kept by a weak inverter that the input transmission gate overwrites. With 0.3 um by 0.26 um keepers, the path into the first retiming latch (a latch output, the 8:4 transmission gate and the latch's own gate in series) could not pull the stored node past the inverter's trip point, so d4 of the third word was lost (the mux node stopped at 0.82 V). The keepers are now 0.15 um by 1 um, about ten times weaker, and every write completes.

Shown by benches/ser_cmos8to2.sp at the typical corner (ser_cmos8to2_bit_errors = 1, then 0).
