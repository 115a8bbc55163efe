# rate25_prbs_errors, attempt 2

The design added `cml_clksel`, a CML clock selector ahead of cml_div2 and the cml2cmos converter of its reset
release (commit 65161b4). It is three units of the cml_mux2 selector's branch: two 24 um input pairs into one pair
of 460 ohm rppd loads, a steering pair whose gates sit on a static mode pin and its complement, and a 1.26 mA tail
(at typical) biased by `cml_bias` with mult=3. Both pairs take ck1g ahead of the clock buffers, pair a on inverted
Q and pair b on inverted I. The lane and launch decks tied the mode pin low at 2 Gb/s and high at 2.5 Gb/s, and
the hand-off deck tied it low. At slow the selector put 36.7 ps between its input and output crossings (a scratch
deck with the extracted divider, not committed).

The run was `signoff sim signoff/lane.toml lane25 --corner slow` on 65161b4 in a clean clone, with the drawn core
extracted. The lane sent 1 wrong bit in 131 (`bit_errors = 1`, `bits_compared = 131`). The serialiser's words
reached the CML latches 137.3 ps before their closing edges (`handoff_setup_ps = 137.28`,
`handoff_hold_ps = 565.954`), against 187.0 ps in the trial of attempt 1 without the selector. An isolated 0 (the
pattern 1 1 0 1 1) was lost between the latch and the transmit pad, although q0 and q1 carried the right bits at
every closing edge, so the pad eye closed (`eye_height_mv = -12.5312`, `eye_width_ui = 0`) and both model
agreement rows had nothing to compare. The same commit at typical met every row of the mode, with 0 errors in
137 bits and 422.7 ps of setup and 306.0 ps of hold. The lane at slow ran again on ccc3ede, which starts the
launch deck from the schematics' operating point, with the same figures in 712 CPU s against 1,468 s.

The selector's delay moves the words later at both rates. At 2.5 Gb/s and slow it took the setup below what the
latch needs to pass a 400 ps bit whole, so the design was taken back out (commit c38c2cf). The cause and the
figures of every run are in the failure note "Serialiser hand-off at 2.5 Gb/s and slow".
