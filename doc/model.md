# Link model

The link model predicts the receive-pad waveform of the data wire from pulse responses, in NumPy. The driver is a
Thevenin source whose resistance is the mean of the pull-up and pull-down impedances at their codes and whose
edges are the pad edges of the transistor driver. It drives the coupled channel network of `model/channel.py`
(the scikit-rf network of the same RLGC ladder that the lane simulates) through the transmit pad's capacitance,
and the far end is loaded by the termination and the receive pad's capacitance. The two neighbours are 50 ohm
sources with the lane's 175 ps edges, as in the lane. Each transfer is solved in the frequency domain from the
port admittances and turned into step responses by an inverse FFT (2.5 ps steps, 20 ns span). A bit pattern is
the sum of the rising and falling step responses at its transitions, so the rise and fall of the driver keep
their own shapes and delays.

Every input is measured at the corner in use by short ngspice decks that `model/inputs.py` writes and runs
through `measure/spice.py`. They take about 50 to 70 CPU seconds a corner, most of it in the front-end and clock-path transients.

| Input | Deck | How it is measured |
|---|---|---|
| Pull-up, pull-down and termination impedance at every code | `legs` | operating points of each leg with the pad forced, pull-up (vddq - V)/I and pull-down V/I at vddq/2, termination V/I at vddq/4. Code 0 and each bit alone give every code by superposition of the independent segments, and codes 42, 85 and 127 must agree with the sum within 0.2% (otherwise all 128 codes are swept) |
| rx_vref level at every code | `legs` | eleven codes from 0 to 127, interpolated between |
| Pad capacitance, both pads | `pads` | imaginary part of the pad admittance at the forwarded clock's frequency (1 GHz at 2 Gb/s), driver held high and held low, receiver with termination and preamplifier |
| Pad edge and its shape | `edge` | tx_predrv, tx_driver and pad_esd into 50 ohm, first rising and falling edge after seven equal bits |
| Receiver offset and sensitivity | `front_end` | DC sweep of the pad through rx_preamp and rx_limit against rx_vref, trip point against the reference and the 10-90% input span of the output |
| Receiver delay spread (aperture) | `front_end` | delay from each pad crossing of the reference to the rx_limit output crossing, for a 14-bit pattern of long runs and isolated bits whose pad waveform is the model's own at the corner, largest minus smallest |
| Receiver duty error | `front_end` | high half-period minus low half-period of the rx_limit output for a square wave at the clock's frequency (1 GHz at 2 Gb/s) and 75 mV overdrive |
| Clock trim table | `clock_sweep`, `clock_transient` | the clock receive path on the model's forwarded clock at the pad: the reference shift of every trim code from a DC sweep, and the duty comparator's input from transients at three codes |

Note that the measured pad capacitance is 0.54 to 0.89 pF, not the 200 fF of pad_esd alone, because the
switches of the driver and termination segments add their junction and gate capacitance at the pad. The
model uses the measured values.

## Bit rate

The model runs at 2 Gb/s unless it is given another rate (`model/rates.py`, 2 and 2.5 Gb/s). `inputs.measure`
takes the rate and stores its UI with the inputs (`ui_s`), and the step responses carry it on, so the eyes, the
decision samples and the clock trim table of those inputs are all at that rate. At another rate the edge deck
drives the pre-driver with bits of that UI, the pads' admittance is taken at the forwarded clock's frequency,
the front end's square wave has the clock's period, and the clock path runs on the model's forwarded clock at
that frequency for about as long as 18 periods at 1 GHz. Inputs that carry no UI, as in the tests, are taken
at 2 Gb/s.

## Eyes

The model gives three eyes at the receive pad.

| Eye | Function | What it shows |
|---|---|---|
| Pattern eye | `link.pattern_eye`, `link.compare_lane` | the exact bits of the transistor lane (victim and both neighbours on their own timing), measured by `measure/eye.py` with the lane's own window search and reference, and its difference from the transistor eye in percent |
| Worst case | `link.worst_case` | peak distortion over every pattern of 15 bits around the cursor (2 after, 12 before), each neighbour at its worst pattern and at its worst skew of -50 to +50 ps from the victim's grid; the threshold is the middle of the widest opening |
| Statistical | `link.bit_error_rate` | error rate against phase at that threshold, every victim pattern equally likely, neighbours at their worst, Gaussian noise and random jitter (through each pattern's slope), less half the receiver's sensitivity and widened by the receiver's delay spread |

The statistical eye is an estimate. It assumes 2 ps rms of random jitter and 2 mV rms of noise at the pad,
which no simulation here measures, because ngspice's devices are silent in transient. The figure it prints,
`model_eye_width_1e12_ui`, is the width at an error rate of 1e-12, and a line beside it states the jitter and
noise assumed.

![Model bathtub at slow](img/bathtub_slow.png)

The bathtub above is the statistical eye at slow (model, `python3 -m model.plot_bathtub --corner slow` with
the model of commit 971e046). The blue curve is the pad alone and the red one includes the receiver's 49 ps
delay spread.

## Tables for the logic

`python3 -m model.tables CORNER` measures the inputs at the corner outside signoff and writes the logic bench's
tables into `model/tables/CORNER/`, in the formats of the interface between the model and the logic.
`make model-tables` does so at all four corners.

The zcal tables compare each leg's replica at the code 2 * code6 with the off-die resistor, 50 ohm times
(1 + rext_pct/100). The pull-up replica drives the resistor against vddq/2. The pull-down and termination
replicas are compared through a mirror at vddq/2 and vddq/4. The comparator is given an offset of 10 mV,
which moves the swap = 0 and swap = 1 decisions apart so that the logic's two searches must cancel it.
`vref_mask.hex` marks the PRBS7 bits that the slicer decides wrongly at each reference code, from the model's
periodic PRBS7 waveform (neighbours on the same sequence shifted by 42 and 85 bits) sampled at the centre of
its eye, with the receiver's measured offset and sensitivity. `cktrim.hex` is the duty comparator's decision
at every trim code, from the clock receive path (rx_clkref, rx_preamp, rx_limit, rx_clkbuf and rx_cktrim with
the slicer and deserialiser clock loads of 16 wires) driven by the model's own forwarded clock at the receive
pad (`model/clock_path.py`, described in `doc/cktrim.md`). Its summary gives the comparator's input at the
codes that were simulated and its turning point.

## Figures at each corner

The figures below are model figures from the summaries that `make model-tables` (`python3 -m model.tables
CORNER` at each corner) wrote into `model/tables/` on commit 5e671f5, with the cells last changed in commit
1111b0f (the driver's narrowed code devices), at the codes that the tables imply.

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| Codes pu, pd, t | 52, 44, 48 | 101, 79, 64 | 101, 64, 59 | 26, 24, 35 |
| Impedances at those codes (ohm) | 50.3, 50.3, 50.5 | 50.5, 50.9, 50.8 | 50.4, 51.0, 50.7 | 49.6, 50.0, 50.0 |
| Reference code (error-free codes) | 39 (2 to 76) | 39 (2 to 77) | 39 (2 to 77) | 39 (2 to 76) |
| Clock trim code | 15 | 14 | 15 | 16 |
| Clock trim comparator input at the simulated codes (ps) | 8: +73.9, 16: -4.0 | 8: +72.0, 14: +0.2, 16: -23.7 | 8: +73.5, 15: -1.7, 16: -12.5 | 16: +4.9, 17: -4.5, 24: -71.9 |
| Clock trim turning point (ps) | -2.6 | -2.6 | -2.2 | -2.7 |
| Pad edge rise, fall (ps) | 171, 183 | 181, 179 | 189, 177 | 158, 170 |
| Pad capacitance, transmit (driver high) and receive (pF) | 0.56, 0.63 | 0.44, 0.60 | 0.43, 0.60 | 0.64, 0.66 |
| Receiver delay spread (ps) | 8 | 10 | 11 | 8 |
| Receiver duty error (ps) | -7.0 | -9.2 | -9.6 | -0.9 |
| Worst-case eye height `model_eye_height_mv` | 144.2 mV | 137.3 mV | 137.3 mV | 150.6 mV |
| Worst-case eye width `model_eye_width_ui` | 0.89 UI | 0.89 UI | 0.90 UI | 0.89 UI |
| Width at 1e-12 `model_eye_width_1e12_ui` (estimate) | 0.76 UI | 0.75 UI | 0.74 UI | 0.77 UI |

The model's pattern eye of the lane's own bits agrees with the schematic lane within 5% at every corner. Each
comparison ran on the waveforms of `signoff sim signoff/lane.toml lane --corner CORNER` at commit ab63c2e
(cells of 5935818), with the one code set then chosen at typical. The lane bench now makes the same comparison
in every run, at the codes that the logic found on the corner's model, and prints
`eye_height_model_err_pct` and `eye_width_model_err_pct`.

| Corner | Model height | Schematic height | Difference | Model width | Schematic width | Difference |
|---|---|---|---|---|---|---|
| typical | 141.8 mV | 140.8 mV | 0.7% | 0.825 UI | 0.795 UI | 3.8% |
| slow | 128.3 mV | 126.8 mV | 1.2% | 0.830 UI | 0.800 UI | 3.8% |
| slow_cold | 123.8 mV | 122.3 mV | 1.2% | 0.835 UI | 0.800 UI | 4.4% |
| fast | 148.7 mV | 148.6 mV | 0.1% | 0.840 UI | 0.805 UI | 4.3% |

The receiver's delay spread is where the model is weakest. On the cells of 5935818 the front-end deck gave 16,
49, 33 and 23 ps (typical, slow, slow_cold, fast), and at slow the same chain with the real rx_vref and rx_dbuf gives 57 ps at
the limiter output and 44 ps at the slicer inputs. In the lane runs above, the delay from each pad crossing to
its slicer-input crossing spreads by 59, 308, 148 and 41 ps. At slow it runs from 635 to 822 ps on rising
edges and from 831 to 944 ps on falling edges. The front-end deck does not reproduce the spread at the slow
corners, so the model's 1e-12 width and its reference masks describe the pad and not the slicer inputs there,
and the lane's two errors at slow had no counterpart in the tables. The present front end gives 9, 11, 12 and
8 ps (table above), and the lane on the extracted core makes no error at any corner.

## Calls for the benches

| Call | Returns |
|---|---|
| `inputs.measure(header, netlist, workdir, corner, codes=None, tables=None, rate=rates.DEFAULT)` | the measured inputs as a plain dict; `corner` holds vdd, vddq, rext_pct, temp and process, `codes` the operating point (pu, pd, t and vref), and `rate` the bit rate, whose UI the inputs carry as `ui_s` |
| `link.report(inputs, codes)` | `model_eye_height_mv`, `model_eye_width_ui` and `model_eye_width_1e12_ui` at the given impedance codes; `link.assumptions()` gives the line that states the jitter and noise assumed |
| `link.compare_lane(inputs, codes, sent, timing, victim_start, threshold, height_mv, width_ui)` | the pattern eye of the lane's `Stimulus` and `Timing`, and `eye_height_model_err_pct` and `eye_width_model_err_pct` against the transistor eye |
| `tables.build(inputs)`, `tables.write(built, folder)` | the five tables of one corner and the codes that the logic's searches reach on them |

`victim_start` is the transmit-pad boundary of the victim's first bit, which is the lane's transmit window
less 16 UI, and `threshold` is the lane's mean reference voltage.
