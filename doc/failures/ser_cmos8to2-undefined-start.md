# ser_cmos8to2: lane without an operating point at typical

With the loaded clock chain in place, the typical lane stopped before its first time step ("Transient op failed, timestep too small", trouble at the transmit pad's ESD diode), while the transmitter alone and the slow lane started. The serialiser's output latches have no reset, and while the chain is held in reset half of them are closed, so q0 and q1 have no defined level at the operating point. The CML mux, the converter after it and the driver then offer Newton a balanced, high-gain chain. Unrelated changes (older clock buffer and bias cells, or a smaller first stage in the ck500 converters) made the same deck start, which shows how close to the edge it was, not a cure.

The 4:2 output gates are now NOR gates with the serialiser's rst, so q0 and q1 are low while the chain is held in reset. The typical lane then starts. The stacked pull-up costs about 35 ps of setup at the mux latch at slow (188 ps before, 153 ps after).

Runs: the typical lane deck cut to a 20 ps transient, with the committed cells (fails), with the earlier `des2to8` (fails), with the earlier `cml_clkbuf` and `cml_bias` (starts), with the earlier `cmos_div2` and `cml2cmos` (starts), with a smaller final stage in `cmos_div2` (fails) and with `stage=2` in the ck500 converters (starts, but 128 ps of setup at slow); then with the reset leg (starts), and `benches/handoff.sp` at slow. Schematic.
