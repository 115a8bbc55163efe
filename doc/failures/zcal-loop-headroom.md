# zcal: loop amplifier left saturation at the termination's setpoint

The first loop amplifier drove the mirror gate straight from its PMOS pair. For the termination
the setpoint is vddq/4, so the pair's sources sat near 0.65 V while the mirror gate, at half the
pull-down's current, needed 0.56 V. The reference side of the pair then ran with about 90 mV
across it, in triode, and the loop held rext at 109.7 mV against a 100.0 mV setpoint at typical
(DC sweep of the schematic, typical corner). The pull-down step, at vddq/2, was 1.3 mV off.

The fix moves the mirror gate away from the amplifier. The amplifier now drives an NMOS that sinks
the current of a diode-connected 1:24 copy of the mirror, so its output sits near an NMOS
threshold whatever the mirror needs. The pair is narrower and longer (2u/1u) so its sources sit
higher, and the NMOS load is wider so its diode sits level with the output. The termination step
then held rext at 104.5 mV at typical and 94.1 mV (setpoint 95.0 mV) at slow_cold. The remaining
4.5 mV at typical moves only the voltage at which the termination is compared, and the bench
prints it as t_point_swap0_mv.
