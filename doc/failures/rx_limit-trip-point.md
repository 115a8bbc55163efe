# rx_limit: second stage not centred on the inverter trip point

The first limiter used two PMOS pairs with NMOS mirror loads. Their outputs swing from 0 to about 1 V around 0.5 V, while the following inverter switches near 0.6 V, so the duty-cycle error at out was -47 ps at typical and -63 ps at slow_cold. The mirror stages were replaced by one PMOS pair into self-biased inverter loads with half-tail NMOS sinks and weaker cross-connected inverters. The error fell to 6 ps at typical and fast but is still 17 ps at slow and 25 ps at slow_cold, and the same offset moves the decision threshold by 6 to 7 mV from vref. The cause is a mismatch between the PMOS tail and the NMOS sinks, which are mirrored from different branches, so the common mode of the load nodes sits tens of millivolts away from the inverter trip point. This is not fixed yet.

Runs: `python3 -m measure.spice benches/rx_limit.sp` and `benches/rx_threshold.sp` at each corner.
