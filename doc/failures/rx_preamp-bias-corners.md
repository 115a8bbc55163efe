# rx_preamp: bias current and gain that moved with the corner

The first preamplifier took its tail current from an rppd resistor into a diode-connected PMOS, so the current followed vdd less one Vsg over a resistor of the slow or fast kind. The receive bench measured 307 uA at slow, 389 uA at typical and 504 uA at fast against the 330 uA and 450 uA its comment gave. A faster preamplifier with 1.27 kohm loads and more current helped the pattern jitter at slow, but its gain fell to 2.68 at fast at 0 V input common mode. The larger current at fast raised the load drop to about 0.45 V, so the input pair left saturation.

The tail is now set by a loop. An eighth-size copy of the tail drives four times a load resistor, and a PMOS-input amplifier holds that replica at 0.3 vdd from an rppd divider. Each load then drops 0.33 to 0.39 V at every corner and input common mode. With 1.5 kohm loads the tail draws 416 uA at slow and slow_cold, 496 uA at typical and 594 uA at fast. The gain is at least 3.02 (slow, 0 V common mode) and the bandwidth at least 1.64 GHz (slow_cold) with the new limiter as the load. The current still follows the resistor corner, because the load drop and not the current is held.

Runs: `benches/rx_preamp.sp` (rx_preamp_gain_min, rx_preamp_bw_min_ghz) at each corner and the receive bench (rx_preamp_tail_ua), both through `measure/spice.py`.
