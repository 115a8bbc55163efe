# 2.5 Gb/s mode

The 2.5 Gb/s mode runs the same circuits as the 2 Gb/s link with a forwarded clock of 1.25 GHz, so the UI is
400 ps, ck500 runs at 625 MHz, ck250 at 312.5 MHz and ck125 at 156.25 MHz. The codes come from the same logic,
trained on the model's tables at 2.5 Gb/s. The bit rate is a parameter of the model (`model/rates.py`,
described in "Link model", section "Bit rate") and of the lane's benches, and 2 Gb/s stays the default. At
2 Gb/s every deck that the lane bench and the model write is the same text as before the rate became a parameter, and the
model's figures are the same numbers (`tests/two_gbps_texts.py` wrote them before and after the change, and
`tests/test_rates.py` holds the digests of the transistor and block decks).

The 2 Gb/s lane at typical was run again after the change (`signoff sim signoff/lane.toml lane --corner typical`
on 5f83207, extracted core). Every figure it prints agrees with the CI run on ae3f997, whose circuits and benches
are the same, to the three digits of the datasheet: 0 errors in 137 bits, 134.4 mV and 0.880 UI at the pad,
25.5 ps of slicer clock edge, 8.33% and 3.41% against the model, 5.85 pJ a bit and 41.7 UI of start-up.

## Running it

The bench `lane25` runs `python3 benches/lane.py lane --rate 2.5`:

```
signoff sim signoff/lane.toml lane25 --corner typical
signoff sim signoff/lane.toml lane25 --corner slow
```

It calibrates on the model at 2.5 Gb/s, prints the model's worst-case and statistical eyes at the logic's codes,
runs the transmitter's launch deck and the whole transistor lane at 2.5 Gb/s, and prints the lane's figures under
the names that the 2 Gb/s lane uses. Because the block decks run only at 2 Gb/s, the lane at another rate also
saves the clock path's nets and prints the clock buffer's swing, ck500 I and Q, the CML latch hand-off and the
deserialiser's ck500r margins. Other modes of `lane.py` refuse another rate.

At 2.5 Gb/s the model's inputs are measured at the rate: the driver's edge deck on 400 ps bits, the pads'
admittance at 1.25 GHz, the front end's square wave at 1.25 GHz and its pattern at 400 ps, and the clock path's
trim table on the model's forwarded clock at 1.25 GHz. The logic bench still clocks the logic as at 2 Gb/s. Its
searches decide step by step on the tables, so the codes do not depend on its clock, but its bring-up time would
shrink by a fifth, and the 2.5 Gb/s bench does not print it.

The other drivers' gate ramps are held within 0.45 UI, because at 400 ps a bit the 219 ps ramps that follow a
175 ps pad edge overlapped. At 2 Gb/s the ramp is unchanged.

## Rows

The rows are the project's own and hold the limits of the specification's 2 Gb/s rows. They name only the
typical and slow corners, and signoff runs a bench only at the corners that its rows name, so `signoff run` runs
lane25 at those two.

| Row | Figure | Limit | Corners |
|---|---|---|---|
| `rate25_prbs_errors` | `lane25.bit_errors` | 0 | typical, slow |
| `rate25_prbs_bits` | `lane25.bits_compared` | at least 127 | typical, slow |
| `rate25_eye_height_slow` | `lane25.eye_height_mv` | at least 80 mV | slow |
| `rate25_eye_width_slow` | `lane25.eye_width_ui` | at least 0.6 UI | slow |
| `rate25_clock_edge_offset` | `lane25.clock_offset_ps` | at most 50 ps | typical, slow |
| `rate25_energy_per_bit` | `lane25.energy_pj_per_bit` | at most 15 pJ | typical |
| `rate25_model_eye_height_agreement` | `lane25.eye_height_model_err_pct` | at most 20% | typical, slow |
| `rate25_model_eye_width_agreement` | `lane25.eye_width_model_err_pct` | at most 20% | typical, slow |
| `rate25_model_eye_height_slow` | `lane25.model_eye_height_mv` | at least 80 mV | slow |
| `rate25_model_eye_width_slow` | `lane25.model_eye_width_ui` | at least 0.6 UI | slow |

## Figures

Both runs are `signoff sim signoff/lane.toml lane25 --corner C` on commit 9b470c5, the slow one in a clean clone
of that commit. The lane simulates the drawn cml_clkbuf, cml_div2 and cml_mux2 as extracted netlists and every
other cell as its schematic, which the table marks extracted. Each lane compares 137 or 129 PRBS7 bits, which
proves no low error rate. The model's width at 1e-12 is an estimate that assumes 2 ps rms of random jitter and
2 mV rms of noise at the pad.

| Figure | Source | typical | slow | Limit |
|---|---|---|---|---|
| bit errors of bits compared | extracted | 0 of 137 | 2 of 129 | 0 of at least 127 |
| eye height at the receive pad | extracted | 127.2 mV | 114.7 mV | at least 80 mV at slow |
| margin about vref, smaller side | extracted | 58.8 mV | 54.8 mV | |
| eye width at the receive pad | extracted | 0.850 UI | 0.675 UI | at least 0.6 UI at slow |
| model: eye height of the same bits | model | 139.5 mV | 131.8 mV | |
| model: eye width of the same bits | model | 0.860 UI | 0.880 UI | |
| model against transistors, eye height | model and extracted | 9.6% | 14.8% | at most 20% |
| model against transistors, eye width | model and extracted | 1.2% | 30.4% | at most 20% |
| slicer clock edge from the opening's centre (ckrx, ckrxb) | extracted | 23.7 ps (23.7, 17.8) | 45.5 ps (45.5, 27.3) | at most 50 ps |
| ckrx duty error, ckrxb spacing error | extracted | 2.8 ps, 2.2 ps | 3.6 ps, 4.1 ps | |
| pattern jitter at the pad, at the slicer inputs | extracted | 77.6 ps, 110.1 ps | 151.2 ps, 213.4 ps | |
| energy, one wire and a sixteenth of the clock path | extracted | 4.95 pJ | 3.96 pJ | at most 15 pJ at typical |
| start-up before the first compared bit | extracted | 44.1 UI | 46.6 UI | |
| model: worst-case eye height | model | 134.8 mV | 128.5 mV | at least 80 mV at slow |
| model: worst-case eye width | model | 0.86 UI | 0.88 UI | at least 0.6 UI at slow |
| model estimate: eye width at 1e-12 | model | 0.69 UI | 0.67 UI | |
| codes pu, pd, t, vref, trim | model and logic | 52, 44, 48, 39, 15 | 101, 79, 64, 39, 14 | |
| CPU time of the bench's decks (`lane_cpu_s`) | | 596 s | 659 s | |

### Clock path at 1.25 GHz

| Figure | Source | typical | slow | At 2 Gb/s (CI run on ae3f997) |
|---|---|---|---|---|
| ck250 from the transistor clock chain, duty | extracted | 312.5 MHz, 49.8% | 312.5 MHz, 49.4% | 250 MHz, 49.8% and 49.6% |
| clock wire after data wire at the pads, less half a UI | extracted | 5.7 ps | 4.9 ps | 5 ps and 5 ps |
| clock buffer swing a side on the spine (`clkbuf_swing_mv`) | extracted | 576.5 mV | 522.6 mV | 652 and 602 mV |
| ck500 I and Q from cml_div2 and cml2cmos | extracted | 624.9 and 625.1 MHz, 48.5% and 48.2% | 625.1 and 625.0 MHz, 47.5% and 47.4% | |
| CML latch hand-off, setup and hold | extracted | 260.4 ps, 459.2 ps | 1.0 ps, 0.3 ps | 531 and 423 ps, 268 and 671 ps |
| deserialiser, ck500r before and after the ckrx rises | extracted | 422.1 ps, 337.4 ps | 271.2 ps, 467.5 ps | 662 and 532 ps before |

cml_div2 divides the 1.25 GHz clock at both corners, below its extracted highest input frequency of 2.0 GHz at
slow, and the receive dividers, the trim and the slicers and deserialiser clock at 625 and 312.5 MHz (0 errors
at typical, and ck500r keeps more than 150 ps each side at both corners). The serialiser's hand-off to the CML
latches fails at slow, and the clock buffer's swing falls below 0.55 V a side at slow (failure note
"Serialiser hand-off at 2.5 Gb/s and slow"). The two slow errors, the pad eye's width and the width agreement at
slow follow from the hand-off, because the transmitter sends bits that the pad eye is measured against as if
they were right.

## What was not run

The bench was not run at slow_cold or fast, and no row holds those corners. The block decks, the mismatch
benches (offsets, zcal, cktrim, clockedge) and the return loss were not run at 2.5 Gb/s; the return loss decks
sweep to 2 GHz, above the 1.25 GHz Nyquist frequency. The logic was not timed at 156.25 and 312.5 MHz, because
the flow is not built yet. The bench costs 754 and 767 CPU s at typical and slow with the mux clock selectors
(596 and 659 s on 9b470c5), so it adds about 1,520 s to a CI run. The selector `cml_clksel` has no layout, and
the lane simulates its schematic.

## Mux clock selectors

Since commit 66bd72b a `cml_clksel` ahead of each transmit clock buffer chooses the mux clocks by rate: ck1g I
for the data muxes and Q for the clock mux at 2 Gb/s, Q and inverted I, half a UI later, at 2.5 Gb/s. The figures
above are from 9b470c5, before the selectors. With them, `signoff sim signoff/lane.toml lane25 --corner C` on
66bd72b in clean clones (drawn core extracted, the selector as its schematic) met every row of the mode:

| Figure | typical | slow |
|---|---|---|
| bit errors of bits compared | 0 of 135 | 0 of 133 |
| eye height and width at the receive pad | 127.9 mV, 0.815 UI | 120.3 mV, 0.845 UI |
| model against transistors, height and width | 9.2%, 5.5% | 9.4%, 4.7% |
| slicer clock edge from the opening's centre | 28.4 ps | 26.2 ps |
| energy per bit | 5.62 pJ | 4.49 pJ |
| CML latch hand-off, setup and hold | 504.4 ps, 225.7 ps | 227.3 ps, 477.9 ps |
| clock buffer swing a side (`clkbuf_swing_mv`) | 605.4 mV | 538.7 mV |
| CPU time of the bench's decks (`lane_cpu_s`) | 754 s | 767 s |

The clock buffer's swing at slow is still below 0.55 V a side, and the latches still resolve. These runs started
the transmitter's launch deck from its own operating point, and since c881808 it starts from the schematics'.
The 2 Gb/s runs with the selectors (blocks at slow, the lane at typical and slow) are in
"rate25_prbs_errors, attempt 3". The two earlier attempts, the divider on inverted I
as a trial and a selector ahead of the divider, are in the failure note "Serialiser hand-off at 2.5 Gb/s and
slow", together with the reason why the mode holds at typical and slow only: over the four corners the words
change within about 530 ps of the 0.8 ns period, so a mode judged at fast as well would need the phase chosen
per part.
