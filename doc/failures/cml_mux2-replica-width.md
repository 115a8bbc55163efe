# cml_mux2: quarter-size bias replica set the wrong swing

The first bias loop held a quarter-size replica branch (2 um pair and clock devices, 4 um tail, four load resistors in series) at the swing target. The narrower devices carried 10 to 25% less current per micron than the 8 um pairs at the same gate voltage, so the real tails ran hotter than the replica and the latch swing came out at 0.64 V (slow) and 0.77 V (fast) against a 0.55 to 0.61 V target. At fast the low output then sat within 0.1 V of the pair's common source. A half-size replica was still 10 to 15% off. The replica is now a full-size copy of one conducting branch, and the latch and replica node voltages agree within 1 mV at every corner.

Shown by an operating-point run of cml_mux2 with ckp high, d0 high and d1 low, at the slow and fast corners, comparing the replica node with the latch outputs.
