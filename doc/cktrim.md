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

`python3 benches/cktrim.py` runs the clock receive path (bench clock through 50 ohm into a 50 ohm far-end load, pad_esd, rx_clkref, rx_preamp, rx_limit, rx_clkbuf and the slicer and deserialiser clock loads of 16 wires) with the trim cell on it. It measures the shift of ref at every code from DC operating points with the pad at the wire's mean, and the comparator's input (half of ckrx's duty error less ckrxb's) from transients at code 16 and half a range toward the zero. The input at every code follows from the line through those two points, and the comparator's decision from its lift. The compiled logic searches that table together with the model's other tables of the corner, and the code it finds is then measured in its own transient. A clocked run of the comparator alone, 3 ps and 15 ps either side of its turning point, checks the decisions.

| Figure | Meaning |
|---|---|
| `trim_step_mv` | mean shift of ref a code |
| `trim_shift_mid_mv` | ref less the pad mean at code 16 |
| `detector_lift_mv`, `detector_threshold_ps` | the half-step lift and the duty input at which the comparator turns |
| `detector_clocked_errors` | wrong decisions of the clocked comparator in its four cases |
| `comparator_input_codeN_ps` | comparator input measured at code N |
| `trim_code` | code found by the logic |
| `clock_duty_err_untrimmed_ps`, `clock_duty_err_ps` | duty error of ckrx (high time less half the period), absolute, at code 16 and at `trim_code` |

The table stands for a comparator whose averages have settled and that has no offset beyond the clocked check's margin. The whole search is not simulated clocked.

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
