# rx_cktrim: trimmed error up to a whole step

The successive approximation keeps the last code at which the duty comparator answers 1. With an unbiased comparator the trimmed duty error therefore lies between 0 and one whole step, and one step (2 mV on ref) moves the duty of ckrx by about 5.4 ps at typical. The first run ended at code 16 with 4.3 ps of duty error left, while code 17 lay 1.4 ps on the other side.

A small PMOS source from the DAC's bias now lifts the ckrx average by about 6 mV (320 nA through the 20 kohm of the two-section average, 130 nA through 50 kohm at first). That moves the comparator's turning point to about -2.6 ps of duty error at typical, so the search ends about half a step either side of zero. The first run with the lift ended at code 17 with 0.8 ps. At slow one code moves the duty by 7.4 ps, so the lift there is short of half a step and the trimmed error can reach about 4.8 ps.

Run: `python3 benches/cktrim.py` at typical (schematic), before and after the lift.
