# Clock trim table stuck at code 0 at slow

The first clock trim table moved the duty error of the clock receiver by 1 ps a code, so the 5-bit trim covered
16 ps either way of the middle code. The rx_limit output that the model measures at slow has -23.6 ps of duty
error (high half-period minus low half-period, 1 GHz square wave at 75 mV overdrive), so every line of
`cktrim.hex` at slow was 0 and the search ended at code 0, the end of the range. The other corners gave
-9.3 ps (typical), -13.3 ps (slow_cold) and +2.2 ps (fast). The step is now 2 ps a code, which covers about
32 ps either way, and the searches end at codes 11, 4, 9 and 17. The trim cell is not built, so the step is
the model's assumption until the clock receiver's trim is designed.

Run: `python3 -m model.tables slow build/dev/tables_slow` on commit ab63c2e.
