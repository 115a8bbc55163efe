# caelum-bridge

caelum-bridge is the physical layer of a chiplet-to-chiplet link in IHP SG13G2 (sg13_lv devices, 1.2 V core and
0.4 V driver rail). Sixteen single-ended data wires run at 2 Gb/s beside one forwarded 1 GHz clock over 15 mm of
organic-package microstrip. This repository holds one slice of it in transistors: the transmitter and receiver of
one data wire and the whole forwarded clock path, with the two neighbouring wires as testbench sources.

```
 TX die
 8b@250M ─► ser_cmos8to2 ─q0,q1@1G─► cml_mux2 ► cml2cmos ► tx_predrv ► tx_driver ► pad_esd ═══ data wire
             ▲ck250 ▲ck500 I,Q        ▲ck1g I                          (pu, pd codes from zcal and the logic)
 ck1g I, Q ► cml_clksel (rate: I or Q) ► cml_clkbuf ─► 16 data mux clock inputs, spine
 ck1g Q, I ► cml_clksel (rate: Q or /I) ► cml_clkbuf ─┬► cml_mux2 (1,0) ► cml2cmos ► tx_predrv ► tx_driver ► pad_esd ═══ clock wire
                                                       └► 16 dummy mux clock inputs, dummy spine
 ck1g Q ► (inverted) cml_div2 ─I,Q► cml2cmos ×2 ─ck500 I,Q─► cmos_div2 ─ck250─► cmos_div2 ─ck125
          rst_sync releases every divider on the same phase

 RX die
 data wire ═► pad_esd ─┬ rx_term (code)
                       └► rx_preamp ◄ rx_vref (code) ► rx_limit ► rx_dbuf ─► rx_slicer ×2 ─► des2to8 ─8b@250M─►
 clock wire ═► pad_esd ─┬ rx_term                                                ▲ ckrx, ckrxb
                        └► rx_preamp ◄ rx_clkref ◄ rx_cktrim (code)                │
                                     ► rx_limit ► rx_clkbuf ──────────────────────┴► cmos_div2 ×3 ─ ck500r, ck250r, ck125r
```

## Results

Every figure below comes from one CI run (`bash .ci/run` on a clean clone) on commit 51b12ee, in which
`signoff run signoff/lane.toml` ended SIGNOFF PASS with all 80 rows met and its three planted faults caught,
and `signoff run signoff/cml_core.toml` ended SIGNOFF PASS.
Extracted means that the bench simulates the drawn CML clock buffers, divider and final mux as extracted
netlists (their wiring capacitance) and every other cell as its schematic; this holds for the lane, the block
decks of the drawn cells and the divider. Schematic means the transistor netlists of `cells/` with estimated wire
loads and no layout. Model means the project's link model, built in the same bench from the block runs of the
same corner. Every bench ran on the codes that the compiled logic found on its corner's model. The lane compares
131 to 137 PRBS7 bits a corner with both neighbours switching and the whole bus drawing its core current on both
dies, which proves no low error rate. `doc/datasheet.md` holds the other figures of the same run, and
`doc/layout.md` compares the drawn core with its schematic.

| Figure | Limit | typical | slow | slow_cold | fast | Source |
|---|---|---|---|---|---|---|
| Codes pu, pd, t, vref, trim found by the logic |  | 52, 44, 48, 39, 15 | 101, 79, 64, 39, 14 | 101, 64, 59, 39, 15 | 26, 24, 35, 39, 16 | logic on the model, blocks |
| PRBS7 errors in the compared bits | 0 | 0 of 137 | 0 of 131 | 0 of 137 | 0 of 137 | extracted, lane |
| Eye height at the receive pad | at least 80 mV at slow | 134.1 mV | 126.6 mV | 126.8 mV | 141.1 mV | extracted, lane |
| Margin about vref at the opening's centre, smaller side |  | 60.8 mV | 59.6 mV | 59.1 mV | 63.4 mV | extracted, lane |
| Eye height, same bits |  | 145.6 mV | 138.3 mV | 137.9 mV | 152.8 mV | model, lane |
| Model against transistors, height | within 20% | 8.6% | 9.3% | 8.8% | 8.3% | model and extracted, lane |
| Eye width at the receive pad | at least 0.6 UI at slow | 0.875 UI | 0.905 UI | 0.925 UI | 0.875 UI | extracted, lane |
| Eye width, same bits |  | 0.910 UI | 0.905 UI | 0.945 UI | 0.920 UI | model, lane |
| Model against transistors, width | within 20% | 4.0% | 0.0% | 2.2% | 5.1% | model and extracted, lane |
| Slicer clock edge farthest from the opening's centre | at most 50 ps (40.6 ps at slow, own row) | 33.0 ps | 26.2 ps | 19.5 ps | 25.6 ps | extracted, lane |
| ckrx duty error at the logic's trim code | at most 4 ps (own row) | 2.7 ps | 0.7 ps | 1.1 ps | 1.8 ps | extracted, lane |
| ckrxb rise after ckrx rise, less one UI | at most 4 ps (own row) | 1.7 ps | 1.4 ps | 1.1 ps | 0.4 ps | extracted, lane |
| Core rail noise at the data slice, transmit / receive, peak to peak |  | 40.0 / 65.1 mV | 30.2 / 52.4 mV | 30.7 / 53.4 mV | 52.4 / 81.6 mV | extracted, lane |
| Receive clock path's rail noise, peak to peak |  | 61.8 mV | 50.1 mV | 50.8 mV | 76.4 mV | extracted, lane |
| Energy, one wire and a sixteenth of the clock path | at most 15 pJ/bit at typical | 6.67 pJ/bit | 5.32 pJ/bit | 5.38 pJ/bit | 8.32 pJ/bit | extracted, lane |
| Driver pull-up at the logic's code, chord at vddq/2 | 45 to 55 ohm | 50.3 ohm | 50.5 ohm | 50.4 ohm | 49.6 ohm | schematic, blocks |
| Driver pull-down at the logic's code, chord at vddq/2 | 45 to 55 ohm | 50.3 ohm | 50.9 ohm | 51.0 ohm | 49.9 ohm | schematic, blocks |
| Termination at the logic's code, chord at vddq/4 | 45 to 55 ohm | 50.5 ohm | 50.8 ohm | 50.7 ohm | 50.0 ohm | schematic, blocks |
| Return loss, transmit pads, worst level, to 2 GHz | at least 12 dB | 14.6 dB | 15.2 dB | 14.3 dB | 14.1 dB | schematic, blocks |
| Return loss, receive pads, worst level, to 2 GHz | at least 12 dB | 14.6 dB | 15.0 dB | 15.0 dB | 14.1 dB | schematic, blocks |
| Worst-case eye height | at least 80 mV at slow | 144.2 mV | 137.3 mV | 137.3 mV | 150.5 mV | model, blocks |
| Worst-case eye width | at least 0.6 UI at slow | 0.89 UI | 0.90 UI | 0.90 UI | 0.89 UI | model, blocks |
| Eye width at 1e-12 (estimate, 2 ps rms RJ, 2 mV rms noise) | stretch, at least 0.6 UI | 0.76 UI | 0.75 UI | 0.74 UI | 0.77 UI | model, blocks |
| Receive die's bring-up: legs, clock check, trim, reference search (estimate) | stretch, at most 50 us | 49.56 us | 49.56 us | 49.56 us | 49.56 us | logic on the model, blocks |
| Clock buffer swing a side into the spine loaded as drawn | at least 550 mV (own row) | 651.9 mV | 602.3 mV | 612.4 mV | 696.9 mV | extracted, blocks |
| Serialiser setup / hold at the mux's retiming latch | at least 150 ps each (own rows) | 577 / 377 ps | 321 / 619 ps | 368 / 563 ps | 751 / 215 ps | extracted, blocks |
| cml_div2 highest input frequency, locked with its converters | at least 1.5 GHz | 2.5 GHz | 2.0 GHz | 2.0 GHz | 3.5 GHz | extracted, cml_core divider bench |
| cml_div2 swing a side, 1 GHz in |  | 672.9 mV | 620.2 mV | 657.0 mV | 710.5 mV | extracted, cml_core divider bench |
| CPU time of the lane's decks (`lane_cpu_s`) |  | 429 s | 448 s | 445 s | 590 s | lane |

The driver and termination figures, here and under mismatch below, are chords with the pad at vddq/2 (termination
at vddq/4), on codes calibrated at the same corner. The legs are not linear and the codes are held from reset, so
the datasheet's sections Transmitter and Bring-up say where these figures hold.

At slow the lane's transient stopped on ngspice's last step at its stop time with every point written, which the
bench takes as complete and says so in its log (`doc/failures/lane-last-step.md`).

Under mismatch at typical (fixed seeds), the zcal bench calibrates the transistor replicas to 49.95 to 50.70 ohm
(pull-up), 50.23 to 50.73 ohm (pull-down) and 50.07 to 50.51 ohm (termination) over 8 samples, and the offsets
bench gives a receiver input offset of -10.0 to 8.1 mV at 3 sigma over 10 samples, against 25 mV. With the clock
receiver's trim searched on each of 8 mismatch samples at slow, the clockedge bench puts the slicer clock edge
10.6 to 22.3 ps from the data opening's centre, against the 28 ps receive share of the clock budget, each sample
on the codes that the logic found on its own model. That bench has quiet rails, so the project's row
`lane_clock_edge_mismatch` holds the lane's clock edge at slow, with the whole bus on both dies, to 50 ps less
the mismatch spread (22.3 ps less 12.9 ps without mismatch), 40.6 ps (`doc/cktrim.md`). The logic bench passes
all 60 of its cases (both dies trained with only the clocks of their roles and their own oscillators, the
forwarded clock late or stopped, comparators stuck at either level, eyes moved, narrowed or split in the
reference search, the host window with a repeated search), and its reset test finds no unknown output.

The lane on the extracted core was compared with the same lane on the schematics of the three drawn cells
(`signoff sim signoff/lane.toml lane --corner C --schematic` on commit 11645a7, against the CI run on c6521ee):
the drawn wiring moved the eye height by less than 0.4 mV and the slicer clock edge by 0.4 to 4.5 ps, most at
fast. That comparison predates the bus current, the spine loaded as drawn, the 10 ps step and the redrawn
cells. `doc/lane_checks.md` records what each die's supply noise costs against ideal rails (12.6 ps of clock edge
at typical for the transmit rails, none for the damped receive rails) and the time-step checks behind the 10 ps
step.

### 2.5 Gb/s

The same lane runs at 2.5 Gb/s with a 1.25 GHz forwarded clock (bench `lane25`, `python3 benches/lane.py lane
--rate 2.5`), judged at typical and slow by the project's own rows, on codes that the logic found on the model at
that rate (same CI run on 51b12ee, extracted core). A `cml_clksel` ahead of each transmit clock buffer selects the
mux clocks by rate: ck1g I and Q at 2 Gb/s, and Q and inverted I at 2.5 Gb/s, so that the latch clocks move half a
UI later, where the serialiser's words no longer reach the CML latches on their closing edges at slow. Both
buffers take one, so the forwarded clock keeps its half UI. Every row of the mode is met. The mode is judged at
typical and slow only: over all four corners the words change within about 530 ps of the 0.8 ns period, so no
fixed or rate-selected phase leaves 150 ps either side at fast and slow_cold as well, and a per-part phase would be
needed there (`doc/rate_2g5.md`, `doc/failures/serialiser-handoff-2g5.md`, attempts in
`doc/attempts/rate25_prbs_errors-*.md`). The selectors cost 0.7 to 1.0 pJ/bit at 2 Gb/s.

| Figure | Limit | typical | slow | Source |
|---|---|---|---|---|
| PRBS7 errors in the compared bits | 0 | 0 of 135 | 0 of 133 | extracted, lane25 |
| Eye height at the receive pad | at least 80 mV at slow | 127.9 mV | 120.3 mV | extracted, lane25 |
| Eye width at the receive pad | at least 0.6 UI at slow | 0.815 UI | 0.845 UI | extracted, lane25 |
| Model against transistors, height / width | within 20% | 9.2% / 5.5% | 9.4% / 4.7% | model and extracted, lane25 |
| Slicer clock edge farthest from the opening's centre | at most 50 ps | 28.4 ps | 26.2 ps | extracted, lane25 |
| Energy, one wire and a sixteenth of the clock path | at most 15 pJ/bit at typical | 5.62 pJ/bit | 4.49 pJ/bit | extracted, lane25 |
| Worst-case eye height / width | at least 80 mV / 0.6 UI at slow | 134.8 mV / 0.86 UI | 128.5 mV / 0.88 UI | model, lane25 |
| Serialiser setup / hold at the mux's retiming latch |  | 504 / 226 ps | 227 / 478 ps | extracted, lane25 |
| Clock buffer swing a side |  | 605.4 mV | 538.7 mV | extracted, lane25 |
| CPU time of the bench's decks |  | 345 s | 435 s | lane25 |

### Logic place and route

The logic of one die (`phy_ctrl`) goes through the stock OpenROAD flow for SG13G2 from one script
(`flow/run.sh`, `doc/logic.md`, section "Place and route"), at 125 and 250 MHz on the kit's slow and fast
Liberty with a 5% derate. The figures are those of the same CI run's `flow` bench, read from the flow's own
reports.

| Figure | Limit | Value |
|---|---|---|
| Routing violations after detailed routing | 0 | 0 |
| Derate held by the final constraints, early and late, cells and nets | at least 5% | 5% |
| Worst setup / hold slack, slow (1.08 V, 125 C) | at least 0 | 0.210 / 0.198 ns |
| Worst setup / hold slack, fast (1.32 V, -40 C) | at least 0 | 0.665 / 0.047 ns |
| Cells, cell area, die area |  | 20,782, 0.383 mm2, 1.72 mm2 |
| CPU time of the flow (two threads) |  | 1,478 s |

![Routed logic](doc/img/logic_layout.png)

### Open items

What stays open is listed in `signoff/pending`: the lane's CPU time against its 6-minute budget (429 to 590 CPU s
a corner on 51b12ee, 665 to 909 CPU s on 74d41f3), and the misses at crossed corners (`doc/crossed_corners.md`). Neither is a row of the specification's
table. The planted faults and the rows that catch them are listed in `doc/lane_checks.md`: a tap ladder of the
driver drawn in rhigh (caught by the model's worst-case eye at slow), a preamplifier reference device with too
few fingers (caught by the receiver's offset under mismatch), a logic slip (caught by the logic bench), and
swapped clock buffer input labels in the drawn core (caught by LVS).

### Release run

`signoff run --release` on each configuration, in a clean clone of commit 51b12ee after `make build`, ended
SIGNOFF PASS for `signoff/lane.toml` (80 of 80 rows met, three faults caught, the release bars met) and SIGNOFF
PASS for `signoff/cml_core.toml`. An earlier release run on 0406c54, before the clock selectors, had ended SIGNOFF
FAIL for the lane on the two rows of the 2.5 Gb/s mode at slow, which were then pending, and SIGNOFF PASS for the
drawn core.

![Eye at the receive pad, typical corner](doc/img/eye_typical.png)

The eye above is the receive pad at typical in the same CI run (extracted core, 105 UI after start-up), drawn by
`design/plot_eye.py`.
`doc/img/bathtub_slow.png` is the model's bathtub at slow and `doc/img/training_trace.png` the logic's
training trace (`doc/model.md` and `doc/logic.md` name their runs).

## Use

You need the tools of the machine image (ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with
pip) and `signoff`, the sign-off tool installed on the machine, which judges every figure against the
specification's limits. Its last line decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that
every open item stands on `signoff/pending`. Each command below first installs the Python packages of
`requirements.txt` and builds the channel model, so both work on a fresh checkout.

Run the lane at the typical corner:

```
make lane CORNER=typical
```

Run the tests:

```
make test
```

`bash .ci/run` installs the Python packages, builds the logic, the channel model and the drawn core's GDS, runs the
tests and then `signoff run` on every configuration in `signoff/`, side by side, prints `signoff/pending` and its
own CPU time. The CI run on commit 51b12ee took 1691 s of wall time on 8 cores with nothing else running and 8,118
CPU s in all (7,983 s user and 136 s system of `bash .ci/run`, measured with `/usr/bin/time -v`), against the
12,000 s within which a host of two cores finishes CI in two hours. The logic's flow took 1,478 CPU s of it, and
the 691 tests 64 s of its wall time. The clean-clone CI run on f08bed9, which changed documents only, printed the
same lane figures and ended SIGNOFF PASS on both configurations, but took 2081 s of wall time on 8 cores and 10,062
CPU s (9,894 s user and 168 s system) with 693 tests, with the lane at 546 to 729 CPU s a corner and the flow at
1,782 CPU s, about a quarter more than on 51b12ee for the same decks. The clean-clone CI runs after the drawn
core's wide-line space and substrate ties (extracted netlists of the same size) ended SIGNOFF PASS on both
configurations with 716 tests. On 8fc332a CI took 2323 s of wall time on 8 cores and 11,413 CPU s (11,227 s user and
186 s system). On 74d41f3 it took 2415 s and 11,883 CPU s (11,692 s user and 191 s system), with the lane at 665 to
909 CPU s a corner and the unchanged flow at 2,012 CPU s. That is within the 12,000 s by 117 s only, and the flow's
36% rise over 51b12ee with the same logic shows how much of it is the host's speed. `doc/ci_cost.md` gives
where the time goes and what was cut to get there.

| Target | What it does |
|---|---|
| `make test` | the measurement, netlist and model tests (pytest on `TEST_JOBS` workers, 4 by default) |
| `make lane CORNER=typical` | the transistor lane at one corner, through signoff |
| `make blocks CORNER=slow` | every block deck (driver, termination, return loss, transmit and receive blocks) at one corner, through signoff |
| `make deps` | installs the Python packages of `requirements.txt` |
| `make tables` | the gm/ID and delay tables of `design/tables/` (recorded, not run in CI) |
| `make divider-study` | the CMOS and CML divider study and its plot (recorded, not run in CI) |
| `make codes` | a DC sweep of the driver and termination legs that prints the codes nearest 50 ohm at a corner |
| `make logic` | builds `build/logic/train`, the logic's training bench (Verilator) |
| `make model-tables` | regenerates the model's committed tables of every corner for the logic bench |
| `make bathtub` | the model's bathtub plot at slow |
| `make layout` | draws the CML core into `build/gds/` (part of `make build`) |
| `make flow` | the logic through the stock OpenROAD flow into `build/flow/` (`flow/run.sh`), 25 to 39 CPU minutes on two threads |
| `make plots` | the channel-loss plot, the eye plot from the last lane run, the layout plot and the routed logic's plot (after `make flow`) |

Signoff runs the `blocks` and `lane` benches side by side, with `lane25`, `zcal`, `offsets`, `cktrim`,
`clockedge`, `divider`, `logic` and `flow`. The `blocks` bench runs every block deck on one calibration a corner, and the lane runs
the transmitter's launch deck and takes the launch offset and the receive pattern jitter and skew from its own
waveforms, so no deck runs twice in a corner (`doc/ci_cost.md`). The lane prints `lane_cpu_s`, the CPU time of
every ngspice run that it makes (calibration, launch deck and lane deck, a failed operating point included),
so its cost can be followed from run to run.

## Design

The serialiser follows the hybrid multiplexer method of Shinmyo, Hashimoto and Onodera ("Design and
Measurement of 6.4 Gbps 8:1 Multiplexer in 0.18 um CMOS Process", sections II and III). The project's own
divider study (`doc/divider_study.md`, plot `doc/img/divider_study.png`) sweeps the highest frequency that
`cmos_div2` and `cml_div2` divide against their supply current on SG13G2 at typical and slow, and sets the CML
tail at 0.20 mA a latch. Static CMOS divides 1.5 to 2.0 GHz at slow, which serves every stage at 500 MHz and
below, while the first divide-by-two, the final 2:1 mux and the clock buffers stay CML. The drawn `cml_div2`
runs at twice that tail current with half the load resistance, because its drawn output wiring (about 26 fF a
side) would otherwise delay the serialiser's launch at slow past the mux's setup margin
(`doc/failures/cml_div2-handoff-delay.md`). It takes ck1g Q ahead of the Q buffer, so the buffer's 80 to 93 ps
stay out of the serialiser's launch, and runs on its inverted phase, so that the serialiser's data edges land in the middle of the
CML retiming latch's open phase at every corner. Each buffer drives 16 mux clock inputs, so the I and Q loads stay
equal; the divider and the reset converter load ck1g Q ahead of its buffer by about 40 fF, which delays Q by about
2 ps through the 50 ohm source.

Each clock buffer takes its phase from a `cml_clksel`, twelve units of the `cml_mux2` selector's branch with its
tail steered by a static mode pin. At 2 Gb/s (pin low) the data muxes run on ck1g I and the clock mux on Q. At
2.5 Gb/s (pin high) they run on Q and inverted I, half a UI later, because the delay from the divider's clock to
the serialiser's words does not shrink with the UI (failure note "Serialiser hand-off at 2.5 Gb/s and slow").
The selectors add 36 to 40 ps ahead of both buffers, so the clock wire keeps its half UI and the latches gain
setup at slow.

The driver is a source-series-terminated N-over-N stage on the 0.4 V rail. Each leg is an always-on base of
85 units and seven binary code segments of 1 to 64 units, each an rppd resistor in series with an NMOS switch, so
that a code covers about 76 to 31 ohm at typical. Both legs switch in four groups from two tapered ladders, and
a NAND interlock in each group makes each gate wait for the other leg's gate, so the pad edge stays within 150
to 200 ps at every corner with no gap between the legs. The receiver terminates to ground in rppd segments, each
with its code switch at ground, so the switches keep full gate drive at any received level.

Calibration runs at every corner as it will in silicon. `zcal` compares replicas of each leg with the off-die
resistor in one step, with the receiver's own front end as the comparator and the pin swap cancelling its
offset. Every bench of the lane first measures the model's inputs at its corner (`model/inputs.py`), builds the
tables of comparator decisions and reference-search errors (`model/tables.py`), and runs the compiled
SystemVerilog (`build/logic/train`) on them; the codes it finds are the ones that the bench then simulates. The
`zcal` bench runs the same logic on decisions tabulated from the transistor `zcal` itself, under mismatch.

The forwarded clock is a copy of the data path: its `cml_mux2` has its inputs tied to 1 and 0 and runs on the
Q phase through a second `cml_clkbuf` with the same load, so the clock leaves 250 ps after each data edge. On
the receive die both wires pass identical `rx_preamp` and `rx_limit` cells, and `rx_dbuf` copies the stages of
`rx_clkbuf` at the same fan-out, so the insertion delays cancel. `rx_preamp` takes its tail current from a load
replica held at 0.3 vdd, so its swing holds over the resistor corners. The data reference comes from `rx_vref`,
a 7-bit rppd string whose code the logic's reference search sets at the middle of the error-free range. The
clock receiver's threshold is trimmed by `rx_cktrim`, a 5-bit current DAC into the clock reference with a
duty-cycle comparator that the logic searches at bring-up (`doc/cktrim.md`).

Replica loads (`cml_ckload`, `ser_ckload`, `rx_ckload`, `des_ckload`) stand for the other 15 wires on each clock
tree and on every divided clock, with 340 fF spine wires. Each is one instance with a `mult` parameter that
multiplies every device, which loads the tree as 15 copies do at a fifteenth of the simulation cost. In the lane
each rail reaches the board through bumps, a package plane and capacitor and balls, each die has its own ground
return, vddq also carries the legs of the other fifteen drivers, and the neighbours have pads and terminations.
The other fifteen transmit slices' core current is the data slice's own cell current drawn fifteen times more from
their branch of vdd_tx, so every slice of the bus switches with the victim's bits, and the receive die draws its
other fifteen slices' current (front ends, rx_dbuf, slicers, deserialiser and reference) the same way from vdd_rx.
Each die has 32 supply bumps beside its signal bumps, 16 vss, 8 vdd and 8 vddq on the transmit die and 16 vss, 14
vdd and 2 vddq on the receive die. The datasheet's section Supplies lists them with the balls, package capacitors,
grid straps and decoupling under which the lane's rows hold. The vddq bank is damped by `decap_vddq` and both dies'
core rails by `decap_vdd`, MIM in series with rppd near each rail's characteristic impedance
(`doc/failures/lane-driver-rail-resonance.md`, `doc/failures/lane-core-rail-resonance.md`).

The CML clock buffers, the divider and the final mux are drawn by the gdstk scripts of `layout/` from the kit's
own device layouts, with every pair in A B B A units between dummies (`doc/layout.md`, plot `doc/layout.png`).
`signoff/cml_core.toml` holds them to zero DRC errors, an LVS match and the divider row on their extracted
netlists at every corner, and its planted layout fault (the clock buffer's input labels swapped,
`tests/faults/clkbuf_inputs_swapped.patch`) must fail LVS. The kit's deck checks the wide-line space rules (M1.e to
M5.e, M1.f to M5.f) and the latch-up rule LU.b only in part, so `layout/rules.py` checks them on each drawing in
`make test` (`doc/layout.md`). The lane's configuration simulates the same extracted
netlists in the lane, the block decks and the divider bench, with each cell's parallel fingers as one device
of the same total size, which is the same circuit for the kit's models (`doc/ci_cost.md`). A deck whose operating point fails on the
extracted cells starts again from the operating point of the same deck on the schematics, mapped by name onto the
extracted nets, and the lane starts that way first (`doc/failures/lane-operating-point-divergence.md`). The
wires between blocks stay estimated loads in the decks: the clock spine at 340 fF a side with 71 fF between its
two strips over its whole 1.7 mm, each of the fifteen replica mux loads with the drawn mux's clock wiring
(`doc/layout.md`), and the short routes to the converters.

The logic is described in `doc/logic.md`, the link model in `doc/model.md`. Every design failure met on the way
has a short note in `doc/failures/`, each row missed after an attempt a record in `doc/attempts/`, and
`doc/design_review.rst` holds the design review with the run or test that covers each finding.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block |
| `layout/` | the gdstk scripts of the drawn CML core, the kit's devices for them, the wide-line space and latch-up check and the layout plot |
| `benches/` | unit decks, the lane, block, calibration, offset, trim and logic benches |
| `rtl/` | the synthesisable SystemVerilog of the logic, with its testbenches in `rtl/bench/` |
| `flow/` | the stock OpenROAD flow's script, settings and constraints for the logic, its timing report and plot |
| `measure/` | the measurements that turn waveforms into figures, with the deck runner |
| `model/` | the channel model and the link model (inputs, pulse responses, eyes, the logic's tables) |
| `design/` | sizing tables, the divider study, the code sweep, the crossed corners and the plot scripts |
| `signoff/` | the sign-off configurations of the lane and the drawn core, the specification's limits and the pending list |
| `doc/` | the design review, the logic, model and trim guides, design failures, attempts and plots |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
