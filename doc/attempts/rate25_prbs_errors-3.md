# rate25_prbs_errors, attempt 3

The design selects the mux clocks by rate instead of the divider's clock (commit 66bd72b). A `cml_clksel` sits
ahead of each transmit clock buffer. The data muxes' selector passes ck1g I at 2 Gb/s and Q at 2.5 Gb/s, and
the clock mux's selector passes Q at 2 Gb/s and inverted I at 2.5 Gb/s, so the forwarded clock keeps its half
UI after the data at both rates. cml_div2 and the converter of its reset release stay on inverted Q ahead of the
buffers, as built. At 2.5 Gb/s the latches' clock moves half a UI (200 ps) later against the words, which is the
same relative move as the divider on inverted I in attempt 1. The selector's own delay also moves the latch
clock later, so it adds setup at slow where attempt 2's selector ahead of the divider took it away.

`cml_clksel` is twelve units of the cml_mux2 selector's branch: two input pairs of 12 x 8 um into one pair of
115 ohm rppd loads (twelve 1.38 kohm mux loads in parallel), a steering pair of 12 x 8 um on a static mode pin and
its complement, and a tail of twelve mux tails under `cml_bias` with mult=12, so the swing is the mux's 0.58 V a
side. Its load is the clock buffer's 180 um input pair and 50 um of wire. The lane and launch decks tie the mode
pin low at 2 Gb/s and high at 2.5 Gb/s, and the hand-off deck of the block benches ties it low.

In a scratch deck with the cells' schematics (bench sine clocks at 1.25 GHz through 50 ohm, a buffer with its
spine, 15 clock loads and a mux, not committed), the selector put the buffer's output 36.1 ps later at typical and
40.3 ps later at slow than a buffer driven straight from the source. The buffer's swing a side on the spine rose
from 576 to 616 mV at typical and from 516 to 552 mV at slow, because the selector's edges are faster than the
bench's 50 ohm sine source.

## Runs at 2.5 Gb/s

Both runs are `signoff sim signoff/lane.toml lane25 --corner C` on 66bd72b in clean clones. The drawn cml_clkbuf,
cml_div2 and cml_mux2 are simulated as extracted netlists, and every other cell, `cml_clksel` included, as its
schematic. `cml_clksel` has no layout.

| Figure | typical | slow | Limit |
|---|---|---|---|
| bit errors of bits compared | 0 of 135 | 0 of 133 | 0 of at least 127 |
| CML latch hand-off, setup and hold | 504.4 ps, 225.7 ps | 227.3 ps, 477.9 ps | |
| eye height and width at the receive pad | 127.9 mV, 0.815 UI | 120.3 mV, 0.845 UI | at least 80 mV and 0.6 UI at slow |
| model against transistors, height and width | 9.2%, 5.5% | 9.4%, 4.7% | at most 20% |
| slicer clock edge from the opening's centre | 28.4 ps | 26.2 ps | at most 50 ps |
| launch offset error at the transmit pads | 0.9 ps | 1.2 ps | |
| energy per bit | 5.62 pJ | 4.49 pJ | at most 15 pJ at typical |
| clock buffer swing a side (`clkbuf_swing_mv`) | 605.4 mV | 538.7 mV | |
| deserialiser, ck500r before and after the ckrx rises | 418.1 ps, 338.0 ps | 281.9 ps, 469.1 ps | |
| CPU time of the bench's decks (`lane_cpu_s`) | 754 s | 767 s | |

Every row of the mode is met at both corners. Against the trial of attempt 1 (divider on inverted I, no
selector), the setup at slow grew by 40.3 ps (187.0 to 227.3 ps) and the hold at typical fell by 37.7 ps (263.4
to 225.7 ps), as the selector's delay predicts. The slicer clock edge at slow moved from 44.2 to 26.2 ps.

The clock buffer's swing at slow rose from 522.6 to 538.7 mV, which is still below the 0.55 V that a CML latch
needs and that the row `clkbuf_swing` holds at 1 GHz. No row of the 2.5 Gb/s mode holds that swing, and the
latches passed every bit.

## Runs at 2 Gb/s

At 2 Gb/s the selectors pass I and Q, so the only change is their delay, which moves the mux latches' clock about
40 ps later against the words at slow.

`signoff sim signoff/lane.toml blocks --corner slow` and `signoff sim signoff/lane.toml lane --corner slow` ran
on af970d2 (the design of 66bd72b with the tests' digests renewed) in clean clones. The lane simulates the drawn
core extracted. The block decks simulate every cell as its schematic except the drawn core, as in the CI run.
Both met every row they print at slow (34 rows of blocks, 16 of the lane).

| Figure | slow, with the selectors | slow, CI run on ae3f997 |
|---|---|---|
| hand-off deck, setup and hold | 321.2 ps, 619.0 ps | 268 ps, 671 ps |
| hand-off deck, bit errors | 0 | 0 |
| clock buffer swing a side, unit deck (`clkbuf_swing_mv`) | 602.3 mV | 602 mV |
| lane, bit errors of bits compared | 0 of 131 | 0 of 131 |
| lane, eye height and width at the receive pad | 126.6 mV, 0.905 UI | 126.7 mV, 0.900 UI |
| lane, model against transistors, height and width | 9.3%, 0.0% | 9.2%, 0.6% |
| lane, slicer clock edge from the opening's centre | 26.2 ps | 20.7 ps |
| lane, launch offset error at the transmit pads | 5.0 ps | 5 ps |
| lane, energy per bit | 5.32 pJ | 4.66 pJ |
| lane, start-up before the first compared bit | 40.2 UI | |
| lane, CPU time of the bench's decks (`lane_cpu_s`) | 749 s | 647 s |

The selectors add 0.66 pJ a bit at slow. The clock buffer's unit deck drives the buffer from the bench's
source, so its swing row does not see the selector.

`signoff sim signoff/lane.toml lane --corner typical` on af970d2 did not finish. Its launch deck (the transmitter
alone into 50 ohm) spent more than 1,100 CPU s on its operating point with the extracted core without
converging, and it was stopped. At 2 Gb/s the data muxes' selector passes ck1g I, whose bench source starts
14 degrees from its crossing. The likely cause, which was not examined, is that the selector's gain ahead of the
buffer leaves the buffer's input near its balance point at the operating point. The same deck converged in
49 CPU s at 2 Gb/s and slow and in 178 s at 2.5 Gb/s and typical. Commit c881808 therefore starts the launch
deck from the schematics' operating point, as commit 177f2a2 did in attempt 2. The runs at 2.5 Gb/s and at slow
above started the launch deck from its own operating point, before c881808.

The lane at typical on c881808 (clean clone, drawn core extracted) met its 16 rows:

| Figure | typical, with the selectors | typical, CI run on ae3f997 |
|---|---|---|
| bit errors of bits compared | 0 of 137 | 0 of 137 |
| eye height and width at the receive pad | 134.1 mV, 0.875 UI | 134.4 mV, 0.880 UI |
| model against transistors, height and width | 8.6%, 4.0% | 8.3%, 3.4% |
| slicer clock edge from the opening's centre | 33.0 ps | 25.5 ps |
| launch offset error at the transmit pads | 6.5 ps | |
| energy per bit | 6.67 pJ | 5.85 pJ |
| start-up before the first compared bit | 41.8 UI | 41.7 UI |
| CPU time of the bench's decks (`lane_cpu_s`) | 670 s | 712 s |

The launch deck took 59 CPU s from the schematics' start. The slicer clock edge at typical grew by 7.5 ps,
within the 40.6 ps that the row `lane_clock_edge_mismatch` holds, and the selectors add 0.82 pJ a bit at
typical.

## What was not run

Neither rate was run at slow_cold or fast with the selectors, and the blocks bench ran at slow only. At 2 Gb/s and fast, the hand-off's hold of 258 ps in the CI
run on ae3f997 would fall by about the selector's delay, 36 to 40 ps at typical and slow, which would keep it
above 150 ps, but that was not simulated. The selector's layout, extraction, mismatch and electromigration were
not done.
