# Duty-cycle error of the limiter

The limiter's share of the clock-edge budget is 4 ps of duty-cycle error. After the changes for pattern jitter (failure note "rx_limit: slow crossings and pattern jitter at the slow corner"), `benches/rx_limit.sp` gave the figures below, schematic, behind the present preamplifier.

| Corner | rx_limit_dcd_ps | rise delay from the pad (ps) | fall delay from the pad (ps) |
|---|---|---|---|
| typical | 3.0 | 234.7 | 233.6 |
| slow | 5.8 | 313.3 | 307.6 |
| slow_cold | 4.7 | 287.3 | 287.7 |
| fast | 3.2 | 179.6 | 181.0 |

The slow corners still miss by 0.7 to 1.8 ps. The earlier limiter gave 4.6, 6.6, 4.0 and 7.6 ps in the same order. The rising and falling delays from the pad agree within 6 ps at every corner. No further change for the duty cycle was tried.
