# rx_limit: duty-cycle error still above 4 ps

With the replica loop in place the front end still gives 4.6, 6.6, 4.0 and 7.6 ps of duty-cycle error (typical, slow, slow_cold, fast), against 5.8, 17.4, 25.0 and 6.8 ps before. Driven by an ideal symmetric differential input, out and outb err by the same amount in the same direction (-2.1, -5.1, -3.3 and +0.9 ps), which comes from the crossing level of the first stage and the inverters. Behind the real rx_preamp a part appears that has opposite signs on out and outb. It follows the preamplifier, whose own output already has -2.0 to +3.6 ps of error. Its two outputs are not mirror images, since only the pad side of its pair is driven, and their common mode moves by about 90 mV at every edge.

These changes were kept. Each output is now driven half from its own path and half from the other path through one more inverter, which cancels about half of the common part. The cross-coupled loads went from 0.8 to 0.5 of the self load, which shortens the swing of rise and fall and moved the opposite-sign part by about 2 ps towards zero. The input-pair bulks moved from the tail to vdd. Tried and not kept: weak cross-coupled inverters on out and outb (worst 9.1 ps, and the threshold error rose to 1.9 mV), a 3 kohm resistor between rise and fall (the swing then became too small for the inverters, 131 ps), cross-coupled loads at 0.27 and 0.8 of the self load (worst 8.2 and 8.3 ps), and a 600 fF feed-forward capacitor from the replica node to the sink gates (no effect). The fast corner stays worst, because the preamplifier's +3.2 to +3.6 ps there leaves the limiter almost nothing. This is not fixed.

Runs: `python3 -m measure.spice benches/rx_limit.sp` at each corner, and the same circuit with the preamplifier replaced by two 1 kohm sources driven with opposite 100 ps trapezoids.
