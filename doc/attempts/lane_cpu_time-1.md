# Lane CPU time: B sources in place of the PWL bit sources

The lane's bit sources (the victim's words, both neighbours and the gates of the other fifteen drivers) are PWL
voltage sources. ngspice makes every corner of a PWL source a time-step breakpoint: it shortens a step to end on
it and restarts after it at a tenth of the step with first-order integration. The typical lane holds 625 such
corners in 93 ns, and they set most of its steps. It took 5858 accepted time points and 27176 transient
iterations.

## What was changed

The bit sources became B sources with `pwl(time, ...)`, which set no breakpoints, so the 25 ps maximum step set
most steps. The same lane took 3834 time points and 20562 iterations, 24% fewer. A B source's pwl extrapolates
its last segment past its last point, where a PWL source holds its last level, so every bit source ended with a
point at 1 s at its last level. Without that point the sources that ended on an edge ran away and moved the last
ckrx edges by up to 21 ps.

## Figures

The first three columns are the lane deck of `benches/lane_deck.py` at typical (schematic), with the codes and
launch timing of `signoff sim signoff/lane.toml lane --corner typical` and `rusage all` after the transient. The
tighter run keeps the PWL sources and takes trtol 7 and a 10 ps maximum step.

| Figure | PWL sources | B sources | Tighter run |
|---|---|---|---|
| eye height at the receive pad (mV) | 132.6 | 132.7 | 132.5 |
| eye width (UI) | 0.875 | 0.88 | 0.885 |
| worst slicer clock edge (ps) | 22.5 | 20.2 | 20.6 |
| energy (pJ/bit) | 5.782 | 5.783 | 5.778 |
| vddq_d noise (mV) | 78.4 | 77.9 | 78.5 |
| transmit ground bounce (mV) | 7.93 | 7.76 | 7.77 |
| receive ground bounce (mV) | 7.77 | 7.97 | 7.46 |
| transient iterations | 27176 | 20562 | 45170 |

The worst slicer edge moved toward the tighter run, which lies 0.4 ps from the B sources and 1.9 ps from the PWL
sources. The whole bench with B sources (`signoff sim signoff/lane.toml lane --corner CORNER`, schematic, on a
machine shared with other runs) gave these figures:

| Corner | lane_cpu_s | worst slicer edge (ps) | eye height (mV) | result |
|---|---|---|---|---|
| typical | 438 | 20.2 (22.5 with PWL sources) | 132.7 (132.6) | 0 errors in 139 bits |
| slow | 515 | 18.7 (20.9) | 126.0 (126.1) | 0 errors in 139 bits |
| slow_cold | | | | no operating point |
| fast | | | | no operating point |

## Why it was left out

With B sources the lane's operating point failed at slow_cold and at fast, both with and without the rails'
nodeset, although the same decks with PWL sources converge with it. A B source whose pwl starts from a
zero-volt B source on a DC voltage source at the first level failed the same way at slow_cold. At slow it
converged only in ngspice's transient operating point, after gmin and source stepping had failed. The lane keeps
its PWL sources until its operating point has a start that holds at every corner.

Two other changes were tried on top of the B sources at typical and left out: reltol 2e-3 saved 5% of the
iterations, and a 30 ps maximum step 3%, because each time point then took more iterations.
