# Pull-up code devices loading the transmit pad

The transmit return loss was 12.83, 14.40, 13.22 and 12.07 dB at typical, slow, slow_cold and fast, against
the 12 dB row, with too little margin for the extracted pad wiring or a crossed corner, so 13 dB was
set as the aim at every corner. Every case is worst at 2 GHz, the top of the band, and the
driver pulling up is the worst case at every corner but slow, where pulling down is worse by 0.04 dB.

## Cause

Pulling up at fast, the pad looked like 40.0 ohm in parallel with 825 fF at 2 GHz. The table splits that
capacitance by taking one part away at a time, at the codes that calibration finds (pu 22, pd 24).

| Run at fast, pulling up | Return loss | Pad at 2 GHz |
|---|---|---|
| as built | 12.07 dB | 40.0 ohm, 825 fF |
| pad_esd removed | 13.78 dB | 40.0 ohm, 629 fF |
| pull-down leg disconnected from the pad | 12.59 dB | 40.0 ohm, 762 fF |
| junctions of every switch removed | 12.51 dB | 40.1 ohm, 771 fF |
| junctions of the pull-up code devices removed | 13.28 dB | 41.0 ohm, 699 fF |
| every pull-up bit on (code 127, 25 ohm) | 8.56 dB | 23.2 ohm, 409 fF |
| pull-up code one step up (23) | 12.08 dB | 39.7 ohm, 820 fF |
| pull-up code one step down (21) | 12.05 dB | 40.3 ohm, 830 fF |

The pad and its ESD diodes give 196 fF and the off pull-down leg 63 fF. The largest part, 416 fF, comes from
the 105 pull-up units whose code bit is off. Their switches share the group gates and stay on, so each such
unit hangs its rppd and its 6 um code device on the pad. The segment of about 6.5 kohm hides the code
device's source junction and gate overlap only above about 6 GHz, so each off unit adds about 4 fF at 2 GHz
and some conductance. At typical (pu 46) the same parts were 199 fF for the pad, 328 fF for the 81 off units
and 713 fF in all. The pull-down's 3 um code devices load the pad in the same way when it pulls down.

The resistive part is not the code step. One code either way moves the return loss by 0.02 dB or less. The
calibration measures the pull-up as (vddq - V)/I at vddq/2, and gives 50.1 to 50.6 ohm, but the line sees its
small-signal resistance, which is 41.3, 39.9, 36.0 and 42.9 ohm (typical, slow, slow_cold, fast, at 10 MHz),
because the switch's Vgs falls as the pad rises. Alone that would still give 20.4, 19.0, 15.8 and 22.3 dB,
and with a parallel capacitance a resistance a little below 50 ohm is no loss, so it was left as it is.

## Fix

The code devices were narrowed so that an off bit loads the pad less, and each leg's rppd was shortened to
keep the unit resistance near the old one.

| Device | Before | After |
|---|---|---|
| pull-up code and base devices | 6 um, 4 fingers, 0.33 kohm a unit at typical | 2 um, 2 fingers, segment side on the inner diffusion, 1.0 kohm |
| pull-up rppd | 6.5 um, 3.4 kohm | 5.85 um, 3.1 kohm |
| pull-down code device | 3 um, 0.23 kohm a unit | 1 um, 0.75 kohm |
| pull-down rppd | 7.6 um, 4.0 kohm | 6.64 um, 3.5 kohm |
| pull-up taps' MOS capacitors | 1 um by 0.4 um | 1.1 um by 0.4 um |

With less capacitance on the pad the rise at fast came out at 150.7 ps against the 150 ps row, so the pull-up
taps' MOS capacitors were widened by a tenth, which slows the rise by 6 to 7 ps at every corner and leaves
the fall as it was.
The calibrated codes moved, and stay inside the 4 to 123 range.

| Corner | Codes pu, pd before | Codes pu, pd after | Return loss before | Return loss after |
|---|---|---|---|---|
| typical | 46, 43 | 52, 44 | 12.83 dB | 14.65 dB |
| slow | 90, 75 | 101, 79 | 14.40 dB | 15.23 dB |
| slow_cold | 88, 64 | 101, 64 | 13.22 dB | 14.25 dB |
| fast | 22, 24 | 26, 24 | 12.07 dB | 14.13 dB |

After the fix the pad pulling up at fast looks like 41.7 ohm in parallel with 622 fF at 2 GHz.

The pad edges stay inside 150 to 200 ps. At fast the fastest edge went from 158.8 ps on the unchanged cells
to 150.7 ps with the narrow code devices alone and to 156.9 ps with the wider tap capacitors.

| Corner | pad_edge_min_ps | pad_edge_max_ps | legs_both_on_ps | launch_offset_err_ps |
|---|---|---|---|---|
| typical | 170.2 | 182.6 | 6.34 | 5.98 |
| slow | 175.8 | 180.5 | 8.79 | 4.20 |
| slow_cold | 175.5 | 189.8 | 5.76 | 4.53 |
| fast | 156.9 | 170.0 | 4.63 | 5.28 |

The return-loss figures before the fix come from the CI run on 4e8d0e8. Those after it, and every edge
figure, come from `signoff sim signoff/lane.toml blocks --corner C` and `txblocks --corner C`, the 158.8 ps on
the unchanged cells. The splits in the first table are `benches/return_loss_tx.sp` through a scratch runner
with the kit header of each corner. All figures are schematic. The attempt record "tx_return_loss, attempt 2"
lists the widths that were tried.
