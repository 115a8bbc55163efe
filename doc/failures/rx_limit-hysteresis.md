# rx_limit: hysteresis from the keepers

The threshold error of 6 to 7 mV that the earlier limiter showed in benches/rx_threshold.sp was not an offset. The pad crossed the decision level 6 mV above the reference on the rising ramp and 6 mV below it on the falling ramp, because the cross-coupled keepers on mid and midb form a latch behind a stage with a gain of only about two. With the keepers removed the error fell to 3 to 4 mV of plain offset, but the duty-cycle error rose to 18 ps at typical and 45 ps at slow_cold. The keepers were dropped, and the offset and the duty cycle were then fixed as described in rx_limit-common-mode.md.

Runs: `python3 -m measure.spice benches/rx_threshold.sp` and `benches/rx_limit.sp`, typical and slow_cold.
