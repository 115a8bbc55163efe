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

## Attempt 2: a clock selector by rate

`cml_clksel` chose the divider's clock by rate (commit 65161b4). It is three units of the branch of the cml_mux2
selector: two input pairs of 24 um into one pair of 460 ohm rppd loads, a steering pair whose gates sit on a
static mode pin and its complement, and a 1.26 mA tail (at typical) under `cml_bias` with mult=3, so the swing
is the mux's 0.58 V a side. Pair a takes inverted ck1g Q and pair b inverted ck1g I, both ahead of the clock
buffers, and the output drives cml_div2 and the converter of its reset release. The lane and launch decks tied
the mode pin low at 2 Gb/s and high at 2.5 Gb/s, and the hand-off deck tied it low.

The selector's output crossed 36.7 ps after its input at slow (30.1 ps at fast), in scratch decks with the
extracted divider that were not committed. Four units gave 33.2 ps, six 29.8 ps and three with 4 um pairs
29.4 ps, because the pairs' own drains are about half the load. A selector of CMOS transmission gates was no
faster (40 to 56 ps at slow for PMOS of 8 to 64 um), because the gates' channel charge loads both the 50 ohm
source and the divider.

At 2 Gb/s the selector moves the words 28 to 40 ps later against the mux latches, and every hand-off row
stays met. The runs are `signoff sim signoff/lane.toml blocks --corner C` on 65161b4 in clean clones (hand-off
deck, drawn cells extracted):

| Corner | Setup, hold with the selector | Setup, hold in the CI run on ae3f997 | Bit errors |
|---|---|---|---|
| typical | 500.7 ps, 453.7 ps | 531 ps, 423 ps | 0 |
| slow | 228.7 ps, 707.8 ps | 268 ps, 671 ps | 0 |
| slow_cold | 283.4 ps, 648.5 ps | 320 ps, 612 ps | 0 |
| fast | 680.4 ps, 285.5 ps | 708 ps, 258 ps | 0 |

The 2 Gb/s lane with the selector (`signoff sim signoff/lane.toml lane --corner C` on ccc3ede in clean clones,
drawn core extracted, against the CI run on ae3f997) kept every row:

| Figure | typical | slow | CI run, typical and slow |
|---|---|---|---|
| bit errors of bits compared | 0 of 137 | 0 of 131 | 0 of 137, 0 of 131 |
| eye height and width at the receive pad | 134.4 mV, 0.900 UI | 126.7 mV, 0.895 UI | 134.4 mV, 0.880 UI and 126.7 mV, 0.900 UI |
| model against transistors, height and width | 8.4%, 1.1% | 9.2%, 1.1% | 8.3%, 3.4% and 9.2%, 0.6% |
| slicer clock edge from the opening's centre | 21.8 ps | 23.0 ps | 25.5 ps and 20.7 ps |
| launch offset error at the transmit pads | 3.8 ps | 3.3 ps | |
| energy per bit | 5.94 pJ | 4.74 pJ | 5.85 pJ and 4.66 pJ |
| CPU time of the bench's decks (`lane_cpu_s`) | 773 s | 862 s | 712 s and 647 s |

At slow the launch deck's own operating point failed there too (55 CPU s) before the start from the schematics.

At 2.5 Gb/s the same commit ran `signoff sim signoff/lane.toml lane25 --corner C` in clean clones (drawn core
extracted):

| Figure | typical | slow |
|---|---|---|
| bit errors of bits compared | 0 of 137 | 1 of 131 |
| CML latch hand-off, setup and hold | 422.7 ps, 306.0 ps | 137.3 ps, 566.0 ps |
| eye height and width at the receive pad | 127.5 mV, 0.840 UI | -12.5 mV, 0 UI |
| model against transistors, height and width | 9.4%, 2.4% | not measured, the eye is closed |
| slicer clock edge from the opening's centre | 22.4 ps | 28.7 ps |
| energy per bit | 5.04 pJ | 4.01 pJ |
| clock buffer swing a side (`clkbuf_swing_mv`) | 576.6 mV | 523.8 mV |
| CPU time of the bench's decks (`lane_cpu_s`) | 667 s | 1,468 s |

At slow the selector's delay took the setup from the trial's 187.0 ps to 137.3 ps. q0 and q1 held the right bit
at every closing edge, but one isolated 0 (the pattern 1 1 0 1 1) never reached the transmit pad: q1 changed
145 ps before the closing edge of the latch that sends it. The mux's inner nodes were not saved. The likely
cause is that the latch's output had not finished its swing when the selector of cml_mux2 passed it, so the
pulse that was left was too short for the converter, the pre-driver and the driver. The one lost bit closes the
pad eye, so the eye rows at slow, which the built design meets, also fail. The CML latch appears to need about
the plan's 150 ps of setup at slow to pass a 400 ps bit whole. The
selector was taken back out (commit c38c2cf), and the record is "rate25_prbs_errors, attempt 2".

At slow the launch deck's operating point on the extracted cells failed after 744 CPU s, and the start from the
schematics' operating point then took 77 s. The bench's ck1g I starts 14 degrees from its crossing, so the
divider's clock is barely steered at the operating point when the selector passes I. Commit ccc3ede started the
launch from the schematics' operating point whenever the selector passes I, and the same lane at slow gave the
same figures in 712 CPU s (62 s for the launch).

## The window at 2.5 Gb/s

The delay from the divider's clock to the words grows by about 260 ps from typical to slow, and the hand-off
deck at 2 Gb/s puts fast's words about 165 ps earlier than typical's. With the 80 to 110 ps that the pattern
spreads them, the words change within about 530 ps of the 0.8 ns period over the four corners, which leaves
about 135 ps each side for the best fixed phase. The selector's 37 ps on the inverted I phase puts the words
close to that best phase, and it still leaves 137 ps of setup at slow, which lost a bit. For typical and slow
alone, a phase about 40 ps earlier than inverted I would leave about 225 ps each side, but a stage ahead of the
divider can only make the phase later. The four phases of ck1g are 200 ps apart at 1.25 GHz, and their edges are
too fast to interpolate between them.

## The clock buffer's swing

The selector loads the bench's 50 ohm ck1g sources ahead of the buffers, not the spine, so the buffer's swing at
1.25 GHz and slow stays where it was (523.8 mV with the selector against 522.6 mV), below the 0.55 V that a CML
latch needs. Neither attempt changes the drawn buffer.

## Attempt 3: selectors ahead of the clock buffers

Commit 66bd72b selects the mux clocks by rate instead of the divider's clock. A `cml_clksel` of twelve mux
selector units (115 ohm loads, a 5 mA tail at typical) sits ahead of each transmit clock buffer. The data muxes'
selector passes ck1g I at 2 Gb/s and Q at 2.5 Gb/s, the clock mux's passes Q and inverted I, and the divider
stays on inverted Q. At 2.5 Gb/s the latch clock moves half a UI later against the words, as the divider on
inverted I moved the words half a UI earlier, and the selector's 36 to 40 ps add to the setup at slow instead of
taking from it. The design and its figures are in "rate25_prbs_errors, attempt 3".

`signoff sim signoff/lane.toml lane25 --corner C` on 66bd72b in clean clones (drawn core extracted, the selector
as its schematic):

| Figure | typical | slow |
|---|---|---|
| bit errors of bits compared | 0 of 135 | 0 of 133 |
| CML latch hand-off, setup and hold | 504.4 ps, 225.7 ps | 227.3 ps, 477.9 ps |
| eye height and width at the receive pad | 127.9 mV, 0.815 UI | 120.3 mV, 0.845 UI |
| model against transistors, height and width | 9.2%, 5.5% | 9.4%, 4.7% |
| slicer clock edge from the opening's centre | 28.4 ps | 26.2 ps |
| clock buffer swing a side (`clkbuf_swing_mv`) | 605.4 mV | 538.7 mV |
| CPU time of the bench's decks (`lane_cpu_s`) | 754 s | 767 s |

Every row of the mode is met at typical and slow, with more than 225 ps each side of the hand-off at both.
The selector's faster edges raise the clock buffer's swing at slow from 522.6 to 538.7 mV, which stays below
0.55 V, so the second shortfall is smaller but not gone.

At 2 Gb/s the selectors pass I and Q and move the latch clocks about 40 ps later against the words. On af970d2
the blocks bench at slow gave 321.2 ps of setup and 619.0 ps of hold in the hand-off deck (268 and 671 ps in the
CI run on ae3f997) and met its 34 rows, and the 2 Gb/s lane at slow met its 16 rows with 0 errors in 131 bits.
At typical the lane's launch deck stalled on its own operating point for more than 1,100 CPU s, so commit
c881808 starts that deck from the schematics' operating point, and the lane at typical on c881808 then met its
16 rows with 0 errors in 137 bits. Slow_cold and fast were not run at either rate.

## What is left

The mode's rows name typical and slow only, and both are met with the selectors. The window over the four
corners still limits the mode. With the phase that 66bd72b selects, the words at fast would change about 165 ps
earlier than at typical (from the 2 Gb/s hand-off deck), which would leave about 60 ps of hold against the
150 ps budget. No fixed or rate-selected phase can hold 150 ps each side at all four corners, because the words'
change spreads over about 530 ps of the 0.8 ns period and leaves about 270 ps for both sides together. A 2.5 Gb/s
mode judged at fast or slow_cold as well would need the phase chosen per part, for example a third selector
input set from a register at bring-up, and a way to find the phase on the part. Neither was built, and the mode
was not run at fast or slow_cold.
