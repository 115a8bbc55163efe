# rx_cktrim: trimmed error up to a whole step

The successive approximation keeps the last code at which the duty comparator answers 1. With an unbiased comparator the trimmed duty error therefore lies between 0 and one whole step, and one step (2 mV on ref) moves the duty of ckrx by about 5.4 ps at typical. The first run ended at code 16 with 4.3 ps of duty error left, while code 17 lay 1.4 ps on the other side.

A PMOS device a sixth of a DAC unit wide now lifts the ckrx average by about 7 mV (130 nA through the 50 kohm of the average). That moves the comparator's turning point to -2.9 ps of duty error, so the search ends half a step either side of zero. The same run then ended at code 17 with 0.8 ps.

Run: `python3 benches/cktrim.py` at typical (schematic), before and after the lift.
