# ser_cmos8to2: q0 and q1 changed on the mux latch's closing edge at slow

With every divided clock on its full spine, the transistor chain from ck1g to q0 and q1 (clock buffer, `cml_div2`, a `cml2cmos` that drives the ck500 spine, the serialiser's clock buffers and its 4:2 mux) took 567 ps at fast, 729 ps at typical and about 1 ns at slow, modulo the 1 ns ck1g period, counted from the `cml_mux2` latch's closing edge. At slow the data edges landed on the closing edges, with 4.6 ps of setup and 0.6 ps of hold. The spread over the corners is about 430 ps and the window 1 ns, so the chain's phase was wrong, not its spread.

The divider now runs on the inverted Q phase of ck1g (its ckp on the Q buffer's outn), 250 ps earlier in the ck1g period, and the reset converter moves with it. The I buffer gets one more dummy mux clock input so that both buffers keep equal loads. The ck500 converters drive their spines through output inverters six times the normal size (`drive=6 stage=3`). A first cut at five times (`drive=5 stage=2`) left 159 ps of setup at slow, because its output stage had a fan-out of 7. The data edges now sit near the middle of the window, as the table shows (no bit error at any corner).

| Corner | Setup (ps) | Hold (ps) |
|---|---|---|
| typical | 460 | 511 |
| slow | 188 | 773 |
| slow_cold | 231 | 716 |
| fast | 640 | 341 |

Runs: `benches/handoff.sp` at the four corners (figures `handoff_setup_ps` and `handoff_hold_ps`), first with the divider on the I buffer and a two-inverter spine driver after the converter (typical, slow and fast), then on the inverted Q phase with each converter sizing. Schematic.
