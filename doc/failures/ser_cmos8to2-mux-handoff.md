# ser_cmos8to2: q0 and q1 changed on the mux latch's closing edge at slow

With every divided clock on its full spine, the transistor chain from ck1g to q0 and q1 (clock buffer, `cml_div2`, a `cml2cmos` that drives the ck500 spine, the serialiser's clock buffers and its 4:2 mux) took 567 ps at fast, 729 ps at typical and about 1 ns at slow, modulo the 1 ns ck1g period, counted from the `cml_mux2` latch's closing edge. At slow the data edges landed on the closing edges, with 4.6 ps of setup and 0.6 ps of hold. The spread over the corners is about 430 ps and the window 1 ns, so the chain's phase was wrong, not its spread.

The divider now runs on the inverted Q phase of ck1g (its ckp on the Q buffer's outn), 250 ps earlier in the ck1g period, and the reset converter moves with it. The I buffer gets one more dummy mux clock input so that both buffers keep equal loads. The ck500 converters drive their spines through output inverters six times the normal size and first inverters three times (`drive=6 stage=3`). A first cut at `drive=5 stage=2` left 159 ps of setup at slow, and `drive=6 stage=2` 128 ps, because their first inverters drive a fan-out of 7 to 9. The data edges now sit near the middle of the window. The table gives the margins with the reset leg that the serialiser's output gates carry since (see the start-up note), with no bit error at any corner.

| Corner | Setup (ps) | Hold (ps) |
|---|---|---|
| typical | 436 | 529 |
| slow | 153 | 798 |
| slow_cold | 194 | 742 |
| fast | 623 | 353 |

The slow setup margin is the smallest figure of the chain. The data edges move by 445 ps over the corners (hold from 353 to 798 ps), so the smallest setup and the smallest hold margin add up to about 510 ps.

Runs: `benches/handoff.sp` at the four corners (figures `handoff_setup_ps` and `handoff_hold_ps`), first with the divider on the I buffer and a two-inverter spine driver after the converter (typical, slow and fast), then on the inverted Q phase with each converter sizing. Schematic.
