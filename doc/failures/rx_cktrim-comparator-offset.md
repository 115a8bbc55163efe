# rx_cktrim: duty comparator offset under mismatch

The first duty comparator was rx_slicer alone on the two 100 ns averages. Each picosecond of duty error parts the averages by only 2.4 mV, so the slicer's own offset counts directly in the trimmed duty. In 8 mismatch samples at typical the clocked check (inputs 3 ps either side of the turning point) gave a wrong decision in 5 of the 7 samples that ran it, so the slicer's offset exceeded 7 mV there.

A resistor-loaded NMOS pair (20 um by 1 um devices, 40 kohm loads, gain about 12) now sits between the averages and the slicer. The slicer's offset is divided by that gain, and the pair's own offset is under 1 mV at one sigma by its area.

Run: `signoff sim -j 1 signoff/lane.toml cktrim --corner typical --samples 8` (schematic), before and after the pair.
