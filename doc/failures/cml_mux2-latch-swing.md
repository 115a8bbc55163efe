# cml_mux2: retiming latch swing under 0.55 V at slow

The bias loop held the latch's low level at 0.516 vdd, 0.55 V of swing at DC at slow. At 1 GHz and 2 Gb/s the held level was lower, because the latch does not settle fully in its half period: 532 mV a side at slow, read 250 ps into each hold phase. The target divider now sets the low level at 0.48 vdd, and the latch holds 613, 569, 575 and 651 mV (typical, slow, slow_cold, fast).

Runs: `benches/cml_mux2.sp` at slow and fast with the old target (532 and 609 mV, figure `mux_latch_swing_mv`), then at the four corners with the new one. Schematic.
