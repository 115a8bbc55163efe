# vref_search: a run of any width, or one part of a split run, trained

Once an error-free code 0 stood for the lower edge, the search set no width on the run it chose, so
nothing bounded the receiver offset that could train. On the model's typical tables (clean codes 2 to 76,
centre 39), with every wire's eye moved down by whole codes at 1.85 mV a code, the search of fa852e1
trained as follows on the logic bench (`build/logic/train +tables=model/tables/typical +eye_shift=-N`,
RTL of fa852e1 with the testbench of a6309c9, model tables).

| Eye moved down | Trained at | Run | State |
|---|---|---|---|
| 14 codes (26 mV) | 31 | 63 codes | mission |
| 45 codes (83 mV) | 15 | 32 codes | mission |
| 70 codes (130 mV) | 3 | 7 codes | mission |
| 75 codes (139 mV) | 0 | 2 codes | mission, the threshold 1.8 mV from the eye's top |

The search also trusted a single sweep. A 10 us stop of the transmit die's clk125 during the sweep turns
about 29 codes into errors, and the search trained on whatever was left of the run.

| Stop, into the search | Trained at | Run | Against the centre |
|---|---|---|---|
| 0 us | 52 | 48 codes | 13 codes high, the lower end covered |
| 5 us | 60 | 33 codes | 21 codes high, the lower part of a split run lost |
| 15 us | 22 | 41 codes | 17 codes low, the upper part of a split run lost |
| 17 us | 25 | 47 codes | 14 codes low, the upper end covered |
| 12 us, eye 14 codes down | 17 | 35 codes | 14 codes low |

A search that repeated every sweep holding more than one clean run would fail healthy dies. With 2 mV rms
of noise at the edges, which the model assumes, codes one or two beyond an edge come out clean at random,
and by the design review's estimate about 42% of healthy dies on the slow tables would then end in the
error state.

The search now chooses the longest run and ignores runs under 4 codes as edge noise. The run must be at
least 35 codes wide, which is the specification's 80 mV eye (43 codes) less 4 codes of edge noise at each
end. After the sweep each wire is measured once more 4 codes below and 4 codes above its run. A narrow run,
a second run of 4 codes or more, or a clean code beyond either end repeats the sweep once, and the second
result trains or ends in the error state with cause 6 (narrow) or 7 (unsteady). An error-free code 127
still ends the search at once with cause 4. With the new search (a6309c9) the logic bench faults the eyes
moved down 45, 70 and 75 codes and an eye of 20 codes around code 40 with cause 6, trains the eye moved
down 14 codes at 31 with no repeat, and trains every stop case above at the centre of the whole run (39,
or 31 on the moved eye) after one repeat. A healthy die trains at the same codes as before at every corner.
