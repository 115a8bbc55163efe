# Clock receiver trim

The clock wire's preamplifier compares its pad with rx_clkref, the wire's own mean, so the receiver's input offset would stay in the clock edges. The trim cell `rx_cktrim` shifts that reference with a 5-bit current DAC, and a duty comparator tells the logic's 5-bit search which way to move. The search runs once at bring-up and leaves the code at which ckrx and ckrxb average equal, within half a step.

## Cell

The DAC sinks 16 units from ref at every code and steers `trim_code` units from PMOS sources into it. Code 16 therefore leaves ref at the pad mean, and every code moves ref by one unit times the 2.5 kohm of rx_clkref. The comparator averages ckrx and ckrxb in two RC sections each, amplifies the difference in a resistor-loaded NMOS pair and decides on the logic clock in an rx_slicer. A small PMOS source lifts the ckrx average by half a step, so the search ends half a step either side of zero.

| Port | Direction | Function |
|---|---|---|
| tr0..tr4 | in | trim code from the logic, CMOS levels |
| ref | inout | rx_clkref's output, the clock preamplifier's reference |
| ckrx, ckrxb | in | the clock tree's outputs |
| ck | in | logic clock (125 MHz) |
| dcd | out | comparator output, 1 while ckrx is high for longer than ckrxb (`trim_cmp`) |
| vdd, vss | supply | the clock receiver's supply |

In the lane the cell sits on the clock wire's receiver, with its ref on the net `cref` between xcref and xpac.

## Bench

`python3 benches/cktrim.py` runs the clock receive path (bench clock through 50 ohm into a 50 ohm far-end load, pad_esd, rx_clkref, rx_preamp, rx_limit, rx_clkbuf and the slicer and deserialiser clock loads of 16 wires) with the trim cell on it. It measures the shift of ref at every code from DC operating points with the pad at the wire's mean, and the comparator's input (half of ckrx's duty error less ckrxb's) from transients at code 16 and half a range toward the zero. The input at every code follows from the line through those two points, and the comparator's decision from its lift. The compiled logic searches that table, with the logic bench's own ideal legs and eye (`tests/cases/logic_tables.py`) standing in for the other tables so that its bring-up reaches the trim, and the code it finds is then measured in its own transient. A clocked run of the comparator alone, 3 ps and 15 ps either side of its turning point, checks the decisions.

| Figure | Meaning |
|---|---|
| `trim_step_mv` | mean shift of ref a code |
| `trim_shift_mid_mv` | ref less the pad mean at code 16 |
| `detector_lift_mv`, `detector_threshold_ps` | the half-step lift and the duty input at which the comparator turns |
| `detector_clocked_errors` | wrong decisions of the clocked comparator in its four cases |
| `comparator_input_codeN_ps` | comparator input measured at code N |
| `trim_code` | code found by the logic |
| `clock_duty_err_untrimmed_ps`, `clock_duty_err_ps` | duty error of ckrx (high time less half the period), absolute, at code 16 and at `trim_code` |

The table stands for a comparator whose averages have settled and that has no offset beyond the clocked check's margin. The whole search is not simulated clocked. Under mismatch the sweep and the transients draw the same mismatch on the clock path, because no kit device comes ahead of it in either deck, but the lift and the clocked check come from other instances of the cell, each with its own draw.

## Results

The figures below are from the schematic, on the cell with the two-section averages. The typical row is from `python3 benches/cktrim.py`, the other corners from `signoff sim signoff/lane.toml cktrim --corner CORNER`, and the mismatch rows from `signoff sim -j 1 signoff/lane.toml cktrim --corner CORNER --samples 8`.

| Run | trim_code | Untrimmed duty error (ps) | Trimmed duty error (ps) | Clocked comparator errors |
|---|---|---|---|---|
| typical | 17 | 3.9 | 1.3 | 0 |
| slow | 15 | 3.7 | 3.6 | 0 |
| slow_cold | 15 | 2.9 | 2.4 | 0 |
| fast | 18 | 9.7 | 0.7 | 0 |
| typical, 8 mismatch samples | 14 to 21 | 1.5 to 26.1 | 0.002 to 2.6 | 0 |
| slow, 8 mismatch samples | 13 to 20 | 3.9 to 33.2 | 1.05 to 4.52 | 0 |

One code moves the duty of ckrx by about 5.3 ps at typical and 7.4 ps at slow, while the lift puts the comparator's turning point 2.2 to 2.7 ps below zero. The trimmed error can therefore reach about 4.8 ps at slow, where the lift is short of half a step.

Under mismatch part of the duty error is common to ckrx and ckrxb, which the comparator does not see. It left up to 4.5 ps on ckrx at slow.

## Trim table of the model

The model gives the logic its trim table from the same clock receive path, so that the lane and every block
bench run the code that the logic would find on the forwarded clock. `model/clock_path.py` drives the pad
with the model's own forwarded clock at the corner, the alternating pattern through the data wire's
responses with its neighbours quiet (so the driver's edges and impedance, both pads and the channel are in
it), from an ideal source. A DC sweep with the pad at the clock's mean gives the shift of ref at every code
and the comparator's lift, and transients at code 16, at half a range toward the comparator's turning point,
and at the code nearest the turning point on the line through those two place the comparator's input at
every code, piecewise linear in the shift. The table is the comparator's decision at each code. It takes
about 20 CPU seconds a corner and runs within every bench's calibration (`benches/calibrate.py`).

The bench clock of the `cktrim` bench has 60 ps edges, while the forwarded clock reaches the pad through
the channel with edges of about 150 ps, so a code moves the comparator's input by about 10 ps in the model
against 5 ps in the bench, and the two find different codes. A transient of the clock path driven by the
lane's own pad waveform (taken from the lane at typical) gave 11.7 ps of comparator input at code 14 where
the lane itself had 12.7 ps, so the path alone carries the lane's clock within about a picosecond. The
model's clock, built from the data driver's edges, leaves out the duty of the transmit clock chain, and its
pad clock was 8 to 9 ps further from half the period than the lane's at typical and fast. The search kept
the right code at every corner all the same, because the lift places the turning point 2.6 ps below zero
and the lane's input at the found code was within a few picoseconds of zero.

The lane prints the duty error of ckrx (high time less half the period) and the spacing error of the two
slicer clocks (ckrxb's rise after ckrx's rise, less one UI) over its compared window, both as absolute
values, at the code that the logic found on the model's table. The rows `lane_ckrx_duty` and
`lane_ckrxb_spacing` hold them to the tree's 4 ps share of the clock edge budget. The figures below are from
the lane bench of the CI run on ae3f997, on the extracted core, with the whole bus's core current on both dies
and the lane's 10 ps step (`doc/lane_checks.md`).

| Corner | Trim code | ckrx duty error (ps) | ckrxb spacing error (ps) | Clock edge offset (ps) |
|---|---|---|---|---|
| typical | 15 | 2.69 | 1.82 | 25.5 |
| slow | 14 | 0.36 | 1.07 | 20.7 |
| slow_cold | 15 | 1.15 | 1.03 | 17.2 |
| fast | 16 | 1.86 | 0.48 | 22.3 |

With the earlier table, a constant 5.3 ps a code on the data front end's duty error, the lane ran codes 14,
14, 14 and 15 (CI run on c67ea91), and its waveforms give a ckrx duty error of 12.4, 1.7, 12.4 and 8.5 ps
and a spacing error of 12.5, 1.6, 11.1 and 8.1 ps (typical, slow, slow_cold, fast, absolute values),
measured with the same function from 25 ns to the end of each run.

## Clock edge under mismatch

`python3 benches/clockedge.py` (bench `clockedge`) runs the receiver deck of `benches/lane_deck.py` (`receive_deck`, which the `rxblocks` mode of the lane script also runs): PRBS7 through the channel to the data pad and the forwarded clock through its own channel to the clock pad, both wires through pad_esd, rx_term and their front ends, rx_dbuf, both slicers, rx_clkbuf with the slicer and deserialiser clock loads, and the trim cell on the clock reference. It searches the trim code and then measures the slicer clock edges at that code, both in one ngspice run.

The search and the measurement must share one run, because the kit draws each device's mismatch in the order of the deck's devices, from the seed that signoff's header sets (`.option seed`, with the `mos_ss_mismatch`, `res_wcs_mismatch` and `cap_wcs_mismatch` model sections under `samples`). Two decks with the same seed give a device the same mismatch only while every mismatched device ahead of it is the same and in the same order. In a test deck at slow with seed 1, one NMOS drew 14.95 uA alone and 17.43 uA behind a second NMOS, while a source or a plain resistor ahead of it changed nothing. The same deck run twice draws the same mismatch, and so does a run after `alterparam` and `reset`.

The search follows the logic's successive approximation over five trials. Each trial sets `trim_code` with `alterparam`, reloads the circuit with `reset`, holds the data wire at mid-level and runs 10 ns of transient. The comparator's input is the ckrx average less the ckrxb average over the last three periods, plus the lift, which is the lift source's current times the two resistors of the ckrx average, read from the devices of the same run. A trial keeps its bit when that input is positive. The comparator's own offset (its pair and slicer) is left out of the search, and `clock_trim_detector` holds it. The run then reloads at the found code with the data switched on and writes one PRBS7 period at the slicers from 8 ns.

The termination and reference codes are those that the logic finds on the model that this run measures (`benches/calibrate.py`), under the sample's own mismatch when it has one. The bench changes only sources of the receive deck, never a device, so its devices are those of the `rxblocks` receive deck in the same order.

| Figure | Meaning |
|---|---|
| `trim_input_codeN_ps` | comparator input at trial code N, as half of ckrx's duty error less ckrxb's |
| `trim_code` | code found by the search in the run |
| `clock_offset_ckrx_ps`, `clock_offset_ckrxb_ps` | each slicer's clock edge farthest from the centre of the data opening, as `lane.clock_offset_ps` takes it |
| `clock_offset_ps` | the larger of the two (row `clock_edge_mismatch`) |
| `clock_duty_err_ps` | ckrx high time less half the period, signed |
| `clock_spacing_err_ps` | ckrxb's rise after ckrx's rise less one UI, signed, which is what the two slicers need |
| `clockedge_cpu_s` | CPU time of the run |

The row `clock_edge_mismatch` holds `clock_offset_ps` to 28 ps in 8 mismatch samples at slow, each of which must hold. That is the receive path's share of the clock edge budget ("caelum-bridge architecture", section "Link budget at the slow corner"): 15 ps of rx_dbuf against rx_clkbuf, 5 ps between the two front-end copies, and 4 ps each of rx_limit and tree duty-cycle error. The transmit launch, cml2cmos and the clock wire's crosstalk have no part in this deck, whose clock source is centred on the data and whose neighbours are quiet.

### Results

The figures are from the schematic. The corner rows are from `signoff sim -j 1 signoff/lane.toml clockedge --corner CORNER --samples 0`, and the mismatch rows from `signoff sim -j 2 signoff/lane.toml clockedge --corner slow --samples 8`.

| Run | trim_code | clock_offset_ps | ckrx, ckrxb (ps) | Duty error (ps) | Spacing error (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| typical | 15 | 10.6 | 10.6, 7.9 | 2.0 | 2.5 | 172 |
| slow | 14 | 10.6 | 10.6, 10.3 | -2.0 | 0.0 | 150 |
| slow_cold | 14 | 15.6 | 15.6, 5.7 | 10.9 | 9.3 | 143 |
| fast | 15 | 11.9 | 11.9, 2.3 | 10.3 | 9.8 | 158 |
| slow, sample 1 | 13 | 7.1 | 7.1, 4.2 | -3.9 | 2.9 | 154 |
| slow, sample 2 | 15 | 18.7 | 17.5, 18.7 | -4.3 | -1.5 | 160 |
| slow, sample 3 | 12 | 7.6 | 7.6, 2.6 | -0.7 | 4.5 | 158 |
| slow, sample 4 | 18 | 9.2 | 9.2, 5.0 | 1.9 | 3.9 | 138 |
| slow, sample 5 | 15 | 14.6 | 11.5, 14.6 | -2.2 | -3.4 | 149 |
| slow, sample 6 | 14 | 17.3 | 17.3, 13.3 | -2.6 | 3.9 | 145 |
| slow, sample 7 | 16 | 11.7 | 8.6, 11.7 | -2.0 | -3.2 | 154 |
| slow, sample 8 | 13 | 12.0 | 12.0, 3.1 | 5.1 | 11.8 | 127 |

Every sample and every corner holds the 28 ps, the worst at 18.7 ps. The trim is still coarse in this deck. One code moves the comparator's input by about 10 ps at typical and 11 ps at slow, against 5.3 and 7.4 ps of ckrx duty in the `cktrim` bench. Here the clock reaches the pad through the channel, where the `cktrim` bench drives it with 60 ps edges through 50 ohm. The lift of about 2.6 ps is therefore a quarter of a step, and the search ends anywhere from 2.6 ps below zero to most of a step above it. In sample 8 the input at code 14 was -0.1 ps, so the search kept code 13 at +11.6 ps. On top of that, ckrxb rose 6.8 ps after ckrx fell in that sample, a skew that the duty comparator does not see. Its spacing error came to 11.8 ps, which the slicer edges split, so its clock edge stayed at 12.0 ps. At slow_cold and fast without mismatch the input at the code above the found one was -1.3 and -0.2 ps, so the search again kept a code most of a step above zero, and ckrx was left 10.9 and 10.3 ps off. With the data running, that duty error is also larger than the trial's input suggests (at fast 10.3 ps against about 4.5 ps at code 15 without the lift), and the two have not been separated. Failure note "rx_cktrim: a coarse step and an unseen skew on the lane's clock" describes the cause, and the attempt records "clock_trim, attempt 1" (half the DAC unit) and "clock_trim, attempt 2" (a latch on the two rises) what was tried. Neither was kept.

In the CI runs on 5e671f5 and ae3f997 the bench takes its termination and reference codes from each sample's own
calibration, and the 8 samples at slow put the slicer clock edge 10.6 to 22.3 ps from the opening's centre
(trim codes 12 to 18), with spacing errors of -2.6 to 9.3 ps. Sample 2 trained only once the reference
search took an error-free code 0 as its lower edge (failure note "vref_search: a receiver offset leaves code
0 error-free").

### Mismatch with the bus current

The receive deck of this bench has ideal supplies, so mismatch meets the bus current in the lane instead. The
project row `lane_clock_edge_mismatch` holds the lane's `clock_offset_ps` at slow, with the whole bus on both
dies' rails, to 50 ps less the receive path's mismatch spread at slow. The spread is the worst of the 8
samples less the same bench without mismatch: 22.3 ps in the CI run on 5e671f5 less 12.9 ps (trim code 14,
`signoff sim signoff/lane.toml clockedge --corner slow --samples 0` on a871dfd, schematic), which is 9.4 ps, so
the row's limit is 40.6 ps. The devices of the receive deck and their order have not changed since 5e671f5, so
each sample draws the same mismatch on both commits.

The clock edge budget also carries a line for each die's rails, measured in the lane against ideal rails at
typical ("Lane checks", section "Clock edge budget"). The transmit rails cost 12.6 ps, and the receive rails,
damped and carrying sixteen slices' current, moved the edge 1.2 ps toward the opening's centre.
