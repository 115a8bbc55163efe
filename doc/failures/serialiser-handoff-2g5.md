# Serialiser hand-off at 2.5 Gb/s and slow

At 2.5 Gb/s the lane at slow sent 2 wrong bits in 129 (`signoff sim signoff/lane.toml lane25 --corner slow` on
9b470c5, drawn core extracted). The serialiser's words q0 and q1 reached the retiming latches of cml_mux2 on the
latches' closing edges: the smallest setup was 1.0 ps and the smallest hold 0.3 ps (`handoff_setup_ps`,
`handoff_hold_ps`), against the 150 ps that the plan gives each side. The corrupted bits also closed the pad eye
to 0.675 UI against the model's 0.880 UI for the bits that were meant to be sent, so the width agreement missed
its 20% (30.4%). The same bench at typical sent no wrong bits in 137, with 260.4 ps of setup and 459.2 ps of hold.

| Corner, rate | q0 and q1 change after the closing edge before them | Setup | Hold | Run |
|---|---|---|---|---|
| typical, 2 Gb/s | | 531 ps | 423 ps | blocks, hand-off deck, CI run on ae3f997 |
| slow, 2 Gb/s | | 268 ps | 671 ps | blocks, hand-off deck, CI run on ae3f997 |
| typical, 2.5 Gb/s | 459 to 540 ps | 260.4 ps | 459.2 ps | lane25 on 9b470c5 |
| slow, 2.5 Gb/s | 716 to 824 ps | 1.0 ps | 0.3 ps | lane25 on 9b470c5 |

The words change a fixed time after the ck1g edge that clocks the divider, through cml_div2, the cml2cmos
converters and the 4:2 stage of ser_cmos8to2. That delay does not shrink with the UI. At slow it puts the change
about 0.72 to 0.82 ns after the latch's previous closing edge, which left 268 ps before the next closing edge in the
1 ns period at 2 Gb/s and leaves none in the 0.8 ns period at 2.5 Gb/s. The changes spread over 80 to 110 ps with
the pattern, and they move by about 260 ps between typical and slow. Fast was not run at 2.5 Gb/s. At 2 Gb/s the
hand-off deck puts fast's changes about 165 ps earlier than typical's, so over the four corners they would span
about 530 ps of the 0.8 ns period, which leaves about 135 ps either side at best for any fixed phase.

A second shortfall at the same rate: the clock buffer swings 522.6 mV a side into the full spine at 1.25 GHz at
slow (`clkbuf_swing_mv` of the same run, 576.5 mV at typical), against the 0.55 V that a CML latch needs and
the 550 mV that the project's row `clkbuf_swing` holds at 1 GHz. Its loads' time constant, about 100 ps against a
400 ps half period, takes the swing. The latches still resolve at typical.

## Trial: the divider on inverted I

The lane's trial option `--divider-phase i` clocks cml_div2 and the converter of its reset release on inverted
ck1g I, half a UI (200 ps) earlier than the inverted Q of the design.

ck1g I, half a UI (200 ps) earlier than the inverted Q of the design. It ran as `signoff sim signoff/lane.toml
lane25 --corner C` in clean clones of 4e065c5 whose lane25 command added `--divider-phase i` (drawn core
extracted):

| Figure | typical | slow |
|---|---|---|
| bit errors of bits compared | 0 of 137 | 0 of 131 |
| CML latch hand-off, setup and hold | 467.6 ps, 263.4 ps | 187.0 ps, 519.6 ps |
| eye height and width at the receive pad | 127.7 mV, 0.820 UI | 119.8 mV, 0.830 UI |
| model against transistors, height and width | 9.3%, 4.9% | 9.9%, 6.0% |
| slicer clock edge from the opening's centre | 22.3 ps | 44.2 ps |
| energy per bit | 4.96 pJ | 3.96 pJ |
| clock buffer swing a side | 578.0 mV | 522.9 mV |
| CPU time of the bench's decks | 754 s | 736 s |

With the divider half a UI earlier every row of the mode is met at both corners, which confirms the cause. The
slicer clock edge at slow keeps only 5.8 ps to its 50 ps limit, and no mismatch was drawn at this rate. The
trial's launch decks took 171 and 181 CPU s against 55 and 62 s with the design's phase, which takes its CPU
time over 750 s a corner.

## What is left

The rows `rate25_prbs_errors` and `rate25_model_eye_width_agreement` stay on `signoff/pending` at slow. A mend
needs the divider's clock phase chosen by rate (a CML clock selector ahead of cml_div2 and its reset
converter, set with the mode), or a retiming of the words closer to the latch clock. Neither is built, and the
2 Gb/s circuits are unchanged.
