# rx_preamp: gain below 3 at the slow corner

With a 32 um pair, a 275 uA tail and 2.4 kohm loads the gain at 0.1 V common mode was 2.7 at slow (125 C), where the pair's gm/ID is lowest, while the bandwidth was close to 1.5 GHz. The gain of a resistor-loaded pair is about gm/ID times the load drop, and the load drop cannot rise much because at 0 V input common mode the input devices leave saturation at the fast corner. The pair was widened to 64 um for a higher gm/ID, the tail raised to about 450 uA and the loads set to 1.8 kohm. The gain is now at least 3.11 and the bandwidth at least 1.61 GHz at every corner and common mode.

Run: `python3 -m measure.spice benches/rx_preamp.sp` at each corner.
