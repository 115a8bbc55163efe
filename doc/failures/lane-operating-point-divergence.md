# Lane operating point: Newton divergence

The lane's operating point still depends on luck. With the converter of the attempt record "cml2cmos at the
crossed corners, attempt 1" and the PWL bit sources, the typical lane failed its first start (without the rails'
nodeset) and converged on the second. The slow and fast lanes converged on their first start, but only in
ngspice's transient operating point after dynamic gmin, true gmin and source stepping had all failed. The
transient operating point ramps the sources over a pseudo-time, so its outcome also depends on the bench
waveforms after t = 0, and a fast deck with other bit timing failed it. The cause has not been found, and it is
not fixed.

## What a failure looks like

In every failed start the whole solution runs away together. The last node voltages that ngspice prints are
NaN or about 1e14 V on every node, the `asource` nodes of the cml_bias, cml_clkbuf and cml_div2 loops among them, so
a diverging `asource` is a symptom of the failure and not its site. No bias loop with a second stable state was
found. The cml_bias error amplifier pushes its tail gate up from zero current and down from full current, so its
loop has one operating point. The singular-matrix warnings before the divergence fall mostly on rppd resistors
that carry no current at the operating point (`xcref.xrsecond`, the termination's `xbase.xrail` with the pad at
0 V, the trim's averaging resistors, an idle driver leg's `mid` node) and on the clock driver's pull-down switch
(`xdrvc.xdb0`).

## Runs

Each row is the lane deck of `benches/lane_deck.py` (schematic) with a 2 ps transient in place of the lane's,
or with `op` where the row says so, and the codes that the logic finds at the corner. The deck holds the crossed
converter. The fast rows use the rails' nodeset, as the lane's first start does there. The typical rows use none.

| Corner | Deck | Operating point |
|---|---|---|
| fast | as written (`op`) | fails, every node NaN |
| fast | as written, with the committed converter (`op`) | fails, every node NaN |
| fast | transmit die only, receive pads on 50 ohm (`op`) | dynamic gmin stepping |
| fast | receive die only, transmit pads on 50 ohm (`op`) | fails |
| fast | receive die only, without deserialiser, dividers and reset (`op`) | transient operating point only, singular at ckrx |
| fast | cref held at 0.1 V by a source, rx_clkref left out | dynamic gmin stepping (also with `op`) |
| fast | rx_clkref with ideal 1.25 kohm resistors and ideal capacitors | dynamic gmin stepping |
| fast | rx_clkref with ideal resistors and its own MIM capacitors | dynamic gmin stepping |
| fast | rx_clkref with its own rppd and ideal capacitors | transient operating point only |
| fast | cref started at 0.1 V through a 10 ohm switch opened at 0.3 ns | fails |
| fast | a 40 uA start current into cref, released at 0.2 ns | fails |
| fast | the same with B bit sources | dynamic gmin stepping |
| fast | `.ic` on cref at vddq/4 | fails |
| typical | as written | fails |
| typical | rx_clkref with ideal resistors and its own MIM capacitors | dynamic gmin stepping |

The clock reference's two rppd resistors decide the outcome at both corners where it was tried. Ideal
resistors of the same value, which leave every node voltage of the operating point as it was, let dynamic gmin
stepping converge. Holding cref away from the pad at the start does not help while the rppd stay. The rppd
model (r3_cmc) is the same in every rppd of the design, and no reason was found why the clock reference's pair,
which carries only the trim's residual current, should derail the iteration. An rppd is a kit device, and the
project's cells may not hold ideal resistors, so the clock reference was left as it is.

## Lane runs with the crossed converter

With the B bit sources of the attempt record "Lane CPU time: B bit sources, attempt 2" the same lane converged
on its first start at every corner, by dynamic gmin stepping at typical, slow_cold and fast and by the
transient operating point at slow. The op-only runs above show how
little it takes to tip the outcome, so this is not taken as a cure. The runs below use the PWL bit sources.


Each row is one `signoff sim signoff/lane.toml lane --corner CORNER` run of the schematic on fe1fa5a with the
crossed converter in the work tree, on a machine shared with other runs. lane_cpu_s includes the failed first
start at typical.

| Corner | Start | Bit errors | Eye height | Eye width | Worst slicer edge | lane_cpu_s |
|---|---|---|---|---|---|---|
| typical | second start (with the nodeset), dynamic gmin | 0 of 139 | 132.4 mV | 0.87 UI | 19.3 ps | 502 |
| slow | first start, transient operating point | 0 of 139 | 126.2 mV | 0.90 UI | 23.7 ps | 523 |
| slow_cold | first start, dynamic gmin | 0 of 139 | 125.5 mV | 0.89 UI | 21.8 ps | 450 |
| fast | first start, transient operating point | 0 of 137 | 138.8 mV | 0.88 UI | 20.0 ps | 598 |

Every row of the lane was met in these runs, and the model agreed within 10.1% (eye height) and 2.9% (eye width).

## Power-up start

A start from zero was also tried: the slow_cold lane deck that had failed both starts, run with `uic` and
`.option ramptime=1n`, so that every source ramps up from 0 V over the first nanosecond. It ran to the end,
but the package and decoupling network then rang for the whole run (vdd_txd between 1.03 and 1.44 V at 20 to
40 ns, still 1.13 V at 92 ns against 1.14 V), and the lane made 16 errors in 133 bits. A power-up start would
need tens of nanoseconds of settling ahead of reset release, which costs more than the failed starts, so it was
left out.

## The lane with the drawn core

With the extracted clock buffers, divider and mux, the lane's operating point failed more often. In the first run
the fast lane failed both starts: gmin and source stepping failed, and ngspice's transient operating point stopped
with the timestep too small on a transmit pad's ESD diode. Op-only runs of that fast deck:

| Start | Operating point |
|---|---|
| rails' nodeset | fails |
| no nodeset, gmin and source stepping of 100 steps each | fails |
| no nodeset, Sparse solver in place of KLU | fails |
| rails' nodeset, rshunt 1e8, or gmin 1e-10, or noopiter | fails |
| rails' nodeset, shorted dummy devices taken out of the extracted netlists | dynamic gmin stepping |
| rails' nodeset, only the dummy MOS, or only the dummy rppd, taken out | fails |
| rails' nodeset, transient operating point of 1 ns steps over 1 us (`optran 1 1 1 1n 1u 0`) | fails |
| rails' nodeset, transient operating point of 10 ps steps over 20 ns (`optran 1 1 1 10p 20n 0`) | converges |
| the whole deck from a nodeset of every node of a converged operating point (sources' nets left out) | first Newton iteration, 8 s |

The short transient operating point does not settle the package: a fast lane started from it showed 150 mV of
noise on every core rail and its slicer clock 140.7 ps off the opening's centre. A nodeset of every node from an
easier operating point does work, and the lane now tries that when both starts fail: first the short transient,
then the lane without its shorted dummies, each with and without the rails' nodeset, and then the whole lane from
the nodeset. It did not make the extracted lane reliable. With the divider at twice the current, typical failed
every start, slow_cold found a short-transient point whose nodeset did not converge, and the slow launch deck
(the transmitter alone) failed its own operating point. With every rppd of the lane made an ideal resistor of its
nominal value the typical deck converged by Newton iteration alone, but slow_cold still failed.

The lane's configuration therefore kept the schematics of the three drawn cells for a while, and the drawn core
signed off in its own configuration (`doc/layout.md`). After the changes for the drawn core (the divider doubled
and moved ahead of the Q buffer, the serialiser's output stage), the schematic lane at slow_cold also failed both
starts, and the operating point with every rppd of literal size as an ideal resistor of its typical value
converged in 32 s; the lane from its nodeset met every row (0 errors in 137 bits, `signoff sim
signoff/lane.toml lane --corner slow_cold` on commit b33968f).

## Fix: start the extracted decks from the schematic

Where the extracted lane fails, the same deck on the cells' schematics usually converges, and its node voltages
are within a few millivolts of the extracted solution. The lane on the extracted core now starts from the
schematic lane's operating point, every node mapped by name onto the extracted nets (`xmux.xlatch0.qp` becomes
`xmux.xlatch0_qp`; the extracted-only nets, such as the midpoints of folded rppd bars, get no nodeset), and
falls back to the schematic with every rppd as an ideal resistor. Every other deck that holds an extracted cell
(the launch deck and the transmit unit decks) runs as written first and, if its operating point fails, again
from the same two starts (`spice.run_started`). The ideal-resistor start now covers the multiplied rppd of
`cml_bias`, `cml_ckload`, the driver and termination legs and `decap_vddq`, which it skipped before. The final
transient always runs on the kit's rppd, so the start changes no figure beyond the solver's tolerance.

Runs of `signoff sim signoff/lane.toml lane --corner C` on commit 11645a7 (extracted core):

| Corner | Start of the lane | Launch deck | Bit errors | Eye height | lane_cpu_s |
|---|---|---|---|---|---|
| typical | schematic, first try (27 s) | as written | 0 of 137 | 132.8 mV | 529 |
| slow | schematic with the rails' nodeset, after one failed schematic start | from the schematic, after its own start failed | 0 of 131 | 126.1 mV | 639 |
| slow_cold | schematic with ideal resistors, after both schematic starts failed | as written | 0 of 137 | 124.7 mV | 607 |
| fast | schematic, first try | as written | 0 of 137 | 138.9 mV | 651 |

The cause of the divergence in the extracted and schematic decks alike has still not been found. The start from
the schematic depends on the schematic's own operating point, which failed once or twice at slow and slow_cold,
so each failed start still costs 45 to 60 CPU seconds.
