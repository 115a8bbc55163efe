# cml_clkbuf: swing lost into the full spine at slow

The buffer at the clock pad drives 0.85 mm of spine each way, 340 fF a side, beside the clock pairs of 17 muxes, the divider and the reset converter. The first buffer (220 ohm loads, 30 um input pair, 80 um tail) carried only half of that wire. With the whole spine it swung 459 mV a side at 1 GHz at slow, against the 0.55 V that a CML latch needs. Two things took the swing. The load is about 0.9 pF a side, so 220 ohm gives a time constant near 200 ps against a 500 ps half period, and the tail and input devices were in triode (the tail node sat at 0.29 V).

The buffer now has 110 ohm loads and about 5.9 mA of tail at slow, a 120 um input pair so that the tail node stays near 0.38 V, a 320 um tail, and a bias target of 0.55 vdd instead of 0.52 vdd. The replica is scaled to an eighth as before. It swings 651, 603, 611 and 695 mV a side (typical, slow, slow_cold, fast) with the full spine.

Runs: a scratch deck of the buffer with the divider, the reset converter, one mux and 15 `cml_ckload` replicas at slow (swing 459 mV with the old buffer and the full spine, 601 mV with the new one), then `benches/cml_clkbuf.sp` at the four corners (figure `clkbuf_swing_mv`). Both are schematic runs. The spine's capacitance sits in the buffer cell and its resistance (a few ohms of TopMetal1) is left out, so the buffer output stands for the far end.
