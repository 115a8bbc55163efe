# Lane CPU time: B bit sources, attempt 2

The lane's bit sources (the victim's words, both neighbours and the gates of the other fifteen drivers) are now
B sources with `pwl(time, ...)`, as in the first attempt, so their corners set no time-step breakpoints. Each
ends with a point at 1 s at its last level, because a B source's pwl extrapolates its last segment. The bench
clocks and the reset source are unchanged.

In the first attempt the lane with B sources found no operating point at slow_cold and fast. With the current
cells and the crossed cml2cmos converter it converged at every corner on its first start, at slow only in
ngspice's transient operating point. The operating point is still fragile (failure note "Lane operating point:
Newton divergence"), so this is an observation of these decks and not a cure.

## Figures

Each pair of rows is `signoff sim signoff/lane.toml lane --corner CORNER` (schematic) on fe1fa5a with the
crossed converter, once with the PWL bit sources and once with the B bit sources. The runs shared the machine
with other simulations, which inflates lane_cpu_s by an unknown amount, most at fast with PWL sources.

| Corner | Sources | Start | Bit errors | Eye height (mV) | Eye width (UI) | Worst slicer edge (ps) | lane_cpu_s |
|---|---|---|---|---|---|---|---|
| typical | PWL | second start, dynamic gmin | 0 of 139 | 132.44 | 0.87 | 19.33 | 502 |
| typical | B | first start, dynamic gmin | 0 of 139 | 132.56 | 0.87 | 18.06 | 414 |
| slow | PWL | first start, transient operating point | 0 of 139 | 126.24 | 0.90 | 23.73 | 523 |
| slow | B | first start, transient operating point | 0 of 139 | 126.20 | 0.91 | 21.15 | 490 |
| slow_cold | PWL | first start, dynamic gmin | 0 of 139 | 125.49 | 0.89 | 21.83 | 450 |
| slow_cold | B | first start, dynamic gmin | 0 of 139 | 125.06 | 0.885 | 22.45 | 433 |
| fast | PWL | first start, transient operating point | 0 of 137 | 138.75 | 0.88 | 20.02 | 598 |
| fast | B | first start, dynamic gmin | 0 of 137 | 138.73 | 0.89 | 24.88 | 506 |

The PWL lane's lane_cpu_s at typical includes a failed first start. The model's eye agreed within 10.5% (height)
and 2.9% (width) in every run.

## Result

The eye moved by at most 0.4 mV and 0.01 UI. The worst slicer edge moved by 1.3 ps at typical, 2.6 ps at slow,
0.6 ps at slow_cold and 4.9 ps at fast, with no common sign. At typical the first attempt's tighter run lay closer
to the B sources than to the PWL sources, so the worst edge of a single run carries a few picoseconds of
integration error either way. lane_cpu_s fell by 33 to 92 s a corner but stays above the 360 s budget at every
corner, so the row stays pending. The B sources are kept, because they cost no figure and start the lane at all
four corners with its first choice of nodeset.
