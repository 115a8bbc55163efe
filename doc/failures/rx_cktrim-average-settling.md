# rx_cktrim: averages slower than a search step

The first duty averages were single sections of 50 kohm and 2 pF, a 100 ns time constant. The trim search holds each trial code for 14 logic cycles (112 ns) before it reads the comparator, so an average had settled only to 67% of a step. At the second decision the trial moves by 8 codes, about 40 ps of duty at typical, and the average still carried about 13 ps of the previous code, enough to turn a decision near the zero and leave the search several codes off. The bench did not show this, because it tabulates the comparator at settled averages.

Each average is now two sections of 10 kohm and 1 pF. They settle to within 2e-4 of a step in 112 ns, and hold the 1 GHz ripple to about 0.3 mV, which matters because the logic clock is derived from ckrx and samples the ripple at one phase. The half-step lift was resized for the 20 kohm path (320 nA).

The figures come from the time constants, not from a clocked run of the whole search.
