# Duty-cycle error of the limiter, second attempt

After the first attempt the limiter missed its 4 ps share at slow (5.8 ps) and slow_cold (4.7 ps). Two causes were found in the circuit behind the present preamplifier (schematic, `benches/rx_limit.sp`).

The replica loop held its balanced copy 12 to 26 mV above the trip point of the first inverters, because its amplifier had to drive the 2.5u sinks' gates 0.3 to 0.4 V above its own mirror and its gain was only 15 to 25 (failure note "rx_limit: loop amplifier out of its range"). The first-stage nodes therefore crossed well above the trip point, and the output stage's averaging of the two paths cancelled only part of it.

The tail had 0.08 to 0.17 V across it with the input balanced, and less during edges, so it ran in triode at 2.6 to 3.6 times xmbias instead of five. Its current then followed the input common mode, which the pseudo-differential preamplifier moves by 50 to 65 mV between rising and falling crossings. The replica copy, which sees the same inputs with its drains joined, spends most of the time with its inputs apart, so its triode tail gave it a current other than the main stage's at the crossing.

## What was changed

| Device | Before | After | Why |
|---|---|---|---|
| `xmsinkr`, `xmsinkf`, `xmrsink` | 2.5u/0.5u | 5u/0.5u | sink gates at 0.55 to 0.58 V, near the amplifier's mirror |
| `xmasense`, `xmatrip` | 4u/1u | 8u/1u | lower Vgs, so the pair stays saturated under the mirror |
| `xmamirror`, `xmaout` | 2u/1u | 8u/1u | mirror at 0.61 to 0.78 V, close to nbias |
| `xrbias` | l=14u | l=34u | 52 to 83 uA reference, so the tail keeps 0.12 to 0.23 V and runs at 3.7 to 4.5 times xmbias (balanced input) |

The tail now draws 187 uA at slow_cold, 209 uA at slow, 276 uA at typical and 368 uA at fast in the receive bench, against 248, 277, 392 and 569 uA before. The limiter's supply in `benches/rx_limit.sp` fell from 800 to 628 uA at slow and from 1117 to 837 uA at typical.

## Figures

`signoff sim signoff/lane.toml rxblocks --corner CORNER`, schematic, with the cells of commit bb3189a. The figures before are from the same bench on the previous cells.

| Corner | rx_limit_dcd_ps before | rx_limit_dcd_ps after | out, outb after (ps) | rise, fall delay after (ps) | rx_threshold_err_mv before, after |
|---|---|---|---|---|---|
| typical | 2.99 | 2.79 | 0.41, 2.79 | 256.9, 257.3 | 2.70, 0.64 |
| slow | 5.76 | 2.67 | 1.13, 2.67 | 338.3, 337.2 | 4.28, 1.15 |
| slow_cold | 4.73 | 1.71 | 1.71, 1.37 | 322.3, 320.6 | 1.62, 1.04 |
| fast | 3.21 | 3.20 | 3.10, 3.20 | 197.7, 200.8 | 2.01, 0.79 |

Every corner now meets 4 ps. At fast most of the error is the preamplifier's own (2.4 ps at the crossing of outp and outn), so the margin there is 0.8 ps. Each part was also tried alone. The amplifier and sinks alone gave 0.8 ps at slow but 5.4 ps at slow_cold, where the tail had only 0.06 V during edges. A 16u input pair gave the tail 0.03 to 0.04 V more but cut the preamplifier's bandwidth to 0.96 GHz at slow_cold, and an amplifier with L 2u held the copy closer to the trip point but gave 3.4 ps at slow and typical. The first-stage nodes cross 5 to 12 mV above the trip point during edges, and the copy's few millivolts below it with L 1u offset part of that.

Every other row that the front end serves held at typical and slow (`signoff sim signoff/lane.toml BENCH --corner CORNER` for zcal, offsets, cktrim and lane). The lane made no error in 139 bits at either corner, with the slicer clock 22.2 ps (typical) and 15.2 ps (slow) from the eye centre. With less tail current the pattern jitter at the slicer inputs grew from 18.3 to 23.7 ps at slow and from 7.5 to 17.2 ps at fast. At slow each edge direction spreads 2 to 3 ps more and the rising and falling crossings sit 2 ps further apart at the receive bench's fixed reference code.
