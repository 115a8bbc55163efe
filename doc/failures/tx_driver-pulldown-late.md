# Pull-down turn-on held back by a slow delay

To keep the legs from conducting together, the pull-down waited for a copy of pdg delayed through a 3 kohm rppd into the inputs of all 212 pull-down units. That node has a time constant near 1 ns, so it never reached full swing, and at the slow corners the pull-down did not turn on within a 1 ns low at all (the `downon` measure in benches/tx_predrv.sp failed at slow and slow_cold). The delay was replaced by a replica of the last pull-up slice gate with a buffer, so the pull-down turns on once the pull-up is really off. It still turns on 280 ps (fast) to 500 ps (slow) after the pull-up, which is an open problem.
