# cml_mux2 layout: coupling between the halves of each differential net

In the first compact drawing the two halves of each differential net ran side by side at minimum spacing: the op and on tracks of every stage on Metal4, the latch outputs to the selector on Metal5 and the outputs to the cell edge on Metal2. The extraction gave 5.6 fF from outp to outn, 6.9 fF from l0p to l0n and 5.1 fF from l1p to l1n. Such a coupling counts about twice against each half, and the extracted clock to output delay rose from 51.4 to 69.1 ps at typical and from 57.7 to 78.1 ps at slow. The latch swing at slow fell to 557.9 mV, against the 550 mV that the lane holds it to.

The fix placed a source track and the hold track between op and on in every stage, and put 1.8 to 2.6 um between the long Metal5 and Metal2 lines of each pair. The couplings came down to 1.3, 2.8 and 2.2 fF, the delay to 62.0 ps at typical and 70.1 ps at slow, and the latch swing at slow rose to 562.7 mV.

Runs: `signoff sim CONFIG cml_mux2 --corner typical` and `--corner slow` on the extracted netlist, with CONFIG the core configuration in which only cml_mux2 has a layout.
