# rx_preamp: tail slewing shortened the high time

With only the pad on one gate and a DC reference on the other, the tail node of the PMOS pair must follow half of every pad edge. The first version (64 um pair, bulks on the tail) let the tail slew on its own capacitance, mostly the reference device's gate-source capacitance and the nwell, so the preamplifier output alone showed -7 ps of duty-cycle error at slow and -9 ps at slow_cold. The bulks were moved to vdd and a 22 fF cap_cmim was placed from the input to the tail, which couples the edge into the tail at once. With rx_limit as its load the preamplifier's own error is now between -1.4 ps (slow_cold) and +3.6 ps (fast).

Run: a 1 GHz 0 to 0.2 V pad through 50 ohm with the reference at 0.1 V, the crossing of outp and outn measured at typical, slow, slow_cold and fast.
