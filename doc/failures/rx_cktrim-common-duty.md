# rx_cktrim: duty error that ckrx and ckrxb share

The duty comparator weighs the ckrx average against the ckrxb average, so the trim nulls half the difference of their duty errors. A duty error that both clocks carry alike, for example from a rise and fall mismatch in the tree, does not reach the comparator. In 8 mismatch samples at slow the trimmed duty error of ckrx was 1.05 to 4.52 ps. In the worst sample the comparator's input at the trimmed code was -1.8 ps while ckrx alone was 4.5 ps off, and in another sample the input was -0.04 ps with ckrx 2.8 ps off. At typical the same 8 seeds gave at most 2.6 ps.

This is not fixed. Comparing the ckrx average with a resistor divider at vdd/2 would trim ckrx alone, at the cost of the complement that the design review asks for, and the choice depends on which edges the slicer budget counts.

Run: `signoff sim -j 1 signoff/lane.toml cktrim --corner slow --samples 8` (schematic).
