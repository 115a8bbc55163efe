# zcal: loop amplifier left saturation at the termination's setpoint

The first loop amplifier drove the mirror gate straight from its PMOS pair. For the termination
the setpoint is vddq/4, so the pair's sources sat near 0.65 V while the mirror gate, at half the
pull-down's current, needed 0.56 V. The reference side of the pair then ran with about 90 mV
across it, in triode, and the loop held rext at 109.7 mV against a 100.0 mV setpoint (DC sweep of
the schematic, typical corner). The pull-down step, at vddq/2, was 1.3 mV off.

The amplifier now drives an NMOS that sinks the current of a diode-connected copy of the mirror,
so its output sits near an NMOS threshold whatever the mirror needs. A second diode joins in the
termination step, so the drive current is the same in both steps, and the drive device is sized
against the amplifier's NMOS load so that the two sit at about the same voltage. The amplifier's
gain is only about 15, so what is left of that difference still shows at its input.

| Corner | Pull-down point (setpoint) | Termination point (setpoint) |
|---|---|---|
| typical | 200.5 mV (200) | 101.4 mV (100) |
| slow | 189.1 mV (190) | 95.1 mV (95) |
| slow_cold | 189.6 mV (190) | 95.6 mV (95) |
| fast | 211.7 mV (210) | 108.0 mV (105) |

These are the zcal bench's pd_point_swap0_mv and t_point_swap0_mv at the calibrated codes,
schematic, without mismatch. They move only the voltage at which a leg is compared, not the
comparison itself.
