# rx_limit: loop amplifier out of its range

The replica loop is meant to hold the balanced copy of one side of the first stage at the trip point of the first inverters. An operating point of the limiter behind the preamplifier, with the pad at the reference (balanced input), showed the copy 16 mV above the trip point at typical, 26 mV at slow, 13 mV at slow_cold and 12 mV at fast (schematic). The sinks were 2.5u wide, so the amplifier had to drive their gates to 0.73 to 0.80 V while its 2u PMOS mirror sat at 0.40 to 0.51 V. With a gain of only 15 to 25 the amplifier could not hold its inputs together across that difference. Lengthening its devices to L 2u made the error worse (about 100 mV at slow), because the mirror's larger Vsg left the sense device in triode.

The first-stage nodes cross close to the copy's level, so they crossed well above the trip point and both stayed high longer than low. The output stage's averaging of the two paths cancelled only part of that. With only the amplifier and the sinks changed as below, the duty-cycle error at slow fell from 5.8 to 0.8 ps.

The sinks are now 5u, so nbias sits at 0.55 to 0.58 V, and the amplifier's pair and mirror are 8u/1u. The mirror then sits at 0.61 to 0.78 V and the pair stays saturated. The balanced copy is now 1.5 to 9.3 mV below the trip point (slow_cold to fast). The amplifier's tail still kicks vtrip by 5 to 9 mV at every edge. A 100 fF capacitor on vtrip removed the kick but moved neither output's duty-cycle error by more than 0.1 ps, so it was left out. The tail's own headroom, which slow_cold also needed, is described in the attempt record "Duty-cycle error of the limiter, second attempt".

Runs: an operating point and a 1 GHz transient of the circuit of `benches/rx_limit.sp` at each corner through `measure/spice.py`, printing the replica, trip, sink-gate and mirror voltages and the crossing level of the first-stage nodes.
