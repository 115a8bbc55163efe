# ser_cmos8to2: q0 and q1 changed on the mux latch's closing edge at slow

With every divided clock on its full spine, the transistor chain from ck1g to q0 and q1 (clock buffer, `cml_div2`, `cml2cmos` with its spine driver, the serialiser's clock buffers and its 4:2 mux) took 567 ps at fast, 729 ps at typical and about 1 ns at slow, modulo the 1 ns ck1g period, counted from the `cml_mux2` latch's closing edge. At slow the data edges landed on the closing edges, with 4.6 ps of setup and 0.6 ps of hold. The spread over the corners is about 430 ps and the window 1 ns, so the chain's phase was wrong, not its spread.

The divider now runs on the inverted Q phase of ck1g (its ckp on the Q buffer's outn), 250 ps earlier in the ck1g period, and the reset converter moves with it. The data edges then sit near the middle of the window. The I buffer gets one more dummy mux clock input so that both buffers keep equal loads. The setup and hold margins are 494 and 477 ps (typical), 237 and 726 ps (slow), 284 and 670 ps (slow_cold) and 665 and 316 ps (fast), with no bit error.

Runs: `benches/handoff.sp` at the four corners (figures `handoff_setup_ps` and `handoff_hold_ps`), first with the divider on the I buffer (typical, slow and fast), then on the inverted Q phase. Schematic.
