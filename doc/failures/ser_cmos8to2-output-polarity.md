# ser_cmos8to2: inverted q0 and q1

The first netlist put an inverter after each 4:2 mux to drive the CML latch input, so q0 and q1 carried the complement of the data and 22 of 32 samples in the unit deck were wrong (q0 was exactly inverted). The 4:2 muxes now end in their own 3 um output inverter (ser_cmos8to2_outmux) and drive q0 and q1 directly, which also removes one gate delay from the ck500 to q path.

Shown by benches/ser_cmos8to2.sp at the typical corner (ser_cmos8to2_bit_errors = 22, then 0).
