# Divider row: crossing count and ideal-tail loads

The row `divider_toggle_extracted` takes `fmax_ghz` from the divider bench, which sweeps the input clock from 1.0 to 4.0 GHz in 0.5 GHz steps and stops at the first frequency that cml_div2 does not halve. The bench runs the extracted cml_div2, cml_clkbuf and cml_mux2 on ck1g as the lane does.

## Cause

Until now a frequency passed when the I output crossed +0.2 V rising and -0.2 V falling 7 or 8 times each in 15 input periods. An output anywhere between about 0.4 f and 0.6 f can give that count, depending on its phase, so a divider out of lock, or one still settling after reset, could pass. A synthetic output at 0.45 f of a 2 GHz input gives 7 rising crossings in that window, and `tests/test_divider.py` keeps it as a case that the new check refuses.

The divider's outputs and the clock's reset converter were also loaded with a hand copy of the converter's input stage on an ideal 0.6 mA tail. The lane loads them with the whole `cml2cmos` cell, with its own bias, cross-coupled load pair and first inverters.

## Fix

A frequency now counts only when every output period of both I and Q, read between successive rising zero crossings of the differential output, lies within 5% of two input periods. The window must give at least 6 output periods, and the stretches before the first crossing and after the last must be no longer than one output period within the same 5%, so an output that stops or starts late fails too. Settling (6 input periods after 2 ns, reset falls at 1.6 ns) and the 15 counted periods are as before.

The divider's outputs and ck1g now drive three `cml2cmos` cells with their own bias, as in the lane: the reset converter on ck1g and the two ck500 converters (`drive=6 stage=3`) with their 340 fF spines. The drawn-core configuration lists only the drawn cells, because signoff leaves a row unsigned when its bench lists a cell with no layout, so the bench includes the converter's schematic itself where signoff's netlist has none. The lane's configuration lists `cml2cmos` and `cml_bias` with the bench.

Each frequency is its own ngspice run on one thread, and the sweep stops at the first failure. The swing and I to Q spacing come from the 1 GHz run, taken at 10 ps steps in place of the old separate 2 ps run. At typical that reads the swing 1.2 mV below a 2 ps run (672.6 against 673.8 mV), and the 25 ps sweep step would read it 3.7 mV low.

## Figures

Extracted netlists of the drawn cells, with the converters, which have no layout, from their schematic. Drawn-core configuration, one run a corner. The old column is the deck with the crossing count and ideal-tail loads, and the new column the command bench with the period check and `cml2cmos` loads. CPU time is that of the whole `signoff sim` of one corner, user and system.

| Corner | fmax old (GHz) | fmax new (GHz) | Swing old (mV) | Swing new (mV) | I to Q old (ps) | I to Q new (ps) | CPU old (s) | CPU new (s) |
|---|---|---|---|---|---|---|---|---|
| typical | 3.5 | 3.0 | 674.8 | 672.6 | 501.04 | 501.12 | 357 | 386 |
| slow | 3.0 | 2.5 | 621.7 | 619.8 | 501.01 | 501.05 | 359 | 145 |
| slow_cold | 3.0 | 3.0 | 658.0 | 655.7 | 501.27 | 501.23 | 252 | 214 |
| fast | 4.0 | 3.5 | 712.7 | 710.3 | 500.93 | 500.96 | 303 | 280 |

The row needs 1.5 GHz and holds at every corner. The lane's configuration gives the same figures at slow (2.5 GHz, 619.8 mV, 501.05 ps, 178 CPU s).

Where fmax fell, the first frequency that now fails shows why:

| Corner | Input | Output periods in the window | Crossing count on the same run |
|---|---|---|---|
| typical | 3.5 GHz | first 618.8 ps (I) against 571.4 ps, the rest within 3.2% | passes (8 and 7) |
| slow | 3.0 GHz | first 627.1 ps (I) against 666.7 ps, the rest within 3.3% | fails (6 rising) |
| fast | 4.0 GHz | 745 to 752 ps against 500 ps, a third of the input frequency | fails (5 rising) |

At typical and slow the divider still locks, but with the real converters it needs 8 to 9 input periods from the 2 ns start to settle near those frequencies, longer than the bench's 6. With the old ideal-tail loads the same extracted divider passes the period check at 3.5 GHz at typical, and at fast 4 GHz it divides but its Q output is still settling (first period 464.8 ps). With the real loads at fast 4 GHz it runs out of lock.

Runs: `signoff sim signoff/cml_core.toml divider --corner CORNER` at each corner, once on the deck before the change and once on the bench after it, and `signoff sim signoff/lane.toml divider --corner slow` after it. The crossing counts were read by the old rule from the waveforms of the new runs. The old-load results of the last paragraph come from the same extracted netlists and headers, run through the new bench's 3.5 GHz (typical) and 4.0 GHz (fast) decks with the old loads in place of the converters.
