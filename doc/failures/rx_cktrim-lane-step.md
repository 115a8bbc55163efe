# rx_cktrim: a coarse step and an unseen skew on the lane's clock

The `cktrim` bench drives the clock pad with 60 ps edges through 50 ohm, and there one code moves ckrx's duty by 5.3 ps at typical and 7.4 ps at slow. The half-step lift (about 6.5 mV on the ckrx average, 2.6 ps of comparator input) was sized for that. On the lane's receive deck the forwarded clock reaches the pad through the channel with slower edges, and one code moves the comparator's input by about 10 ps at typical and 11 ps at slow. The lift is then a quarter of a step, so the search ends between 2.6 ps below zero and about 9 ps above it.

Under mismatch the two halves of the path from the pad to the tree also skew ckrxb against ckrx. The comparator weighs the two duty cycles and cannot see that skew, although the odd slicer samples on ckrxb's rise. In 8 mismatch samples at slow the trimmed spacing of the two rises was -3.4 to 11.8 ps off one UI. In the worst sample the input at code 14 was -0.1 ps, the search kept code 13 at +11.6 ps, and ckrxb rose 6.8 ps after ckrx fell. Without mismatch the same happened at slow_cold and fast, where the input at the next code up was -1.3 and -0.2 ps and ckrx was left 10.9 and 10.3 ps off. The slicer clock edges stayed within 18.7 ps of the opening's centre in every sample, against the receive share of 28 ps, so the clock edge budget holds.

This is not fixed. Half the DAC unit, with the lift source doubled so that it stays half a step, bounded the quantisation but left the rises up to 6.9 ps apart from one UI under mismatch (attempt record "clock_trim, attempt 1"). A detector that compares the spacing of the ckrx and ckrxb rises with half the period would take the skew into the trim. A first one, a NAND latch set and reset by pulses on the two rises, parted its own averages by 10 ps at fast without mismatch (attempt record "clock_trim, attempt 2").

Run: `signoff sim -j 2 signoff/lane.toml clockedge --corner slow --samples 8` (schematic).
