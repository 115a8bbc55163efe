# rx_limit: common mode of the first stage away from the trip point

A DC sweep of the limiter alone showed that its output crossed vdd/2 only at 12.8 mV of differential input (typical). The sinks were mirrored from a different branch than the tail, so rise and fall sat about 10 mV below the trip point of the first inverters, and the stage has a differential gain near two, so that shift appears almost in full at the input. A first loop sensed the mean of rise and fall through two 40 kohm resistors and set the sink gates against a self-biased replica of the first inverter. The offset fell below 4 mV at the limiter input, but the duty-cycle error grew to 11 to 36 ps, because the loop holds the time average of the two nodes at the trip point while their swing is not symmetric, so the crossings happened 10 to 20 mV above it.

The loop now regulates a balanced copy of one side of the first stage (tail, input devices, sink and both loads) instead of the real nodes. A half-size copy with narrower load devices sat 20 mV from the real nodes at slow_cold, so every device of the copy is full size except the input devices, which are half size to limit the load on the preamplifier. The limiter alone now switches within 1.3 to 4.5 mV of zero differential input (1.5 mV or less at the pad, after the preamplifier's gain of three), and the threshold error of the front end is at most 2.1 mV at every corner.

Runs: a DC sweep of rx_limit alone (inputs at 0.35 V common mode, difference swept from -20 to +20 mV), then `python3 -m measure.spice benches/rx_threshold.sp` and `benches/rx_limit.sp` at each corner.
