# rx_clkref: ripple from the preamplifier's ref gate

The first filter (2.5 kohm and 380 fF, then 10 kohm and 290 fF) left 14 mV of ripple on ref, although the RC alone should give about 1.3 mV. The tail of rx_preamp moves with every pad edge and couples into ref through the reference device's gate-source capacitance. The second section was changed to 5 kohm and 1 pF, which brings the ripple to 4 to 6 mV with the mean still within 0.5 mV and settling within 40 ns.

Run: `python3 -m measure.spice benches/rx_clkref.sp` at each corner.
