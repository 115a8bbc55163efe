# Falling edge stretched by the hand-over inside each group

The driver now switches both legs group by group. Each of the four groups has a pull-up and a pull-down gate, fed from two tap ladders (one on pug, one on pdg), and a pair of cross-coupled NAND gates makes each gate wait for the other leg's command in its group. In the first version every gate driver was a balanced inverter, and each group's pull-down gate crossed vdd/2 about 35 ps after its pull-up gate (60 ps with the first, smaller NAND gates). The pad then rose in 117 ps but fell in 186 ps at typical (106 and 166 ps at fast), and the transmit duty-cycle error was 12 to 22 ps.

The cause is the charge that a switch gate pushes into the pad. A falling pull-up gate pulls the pad down and a rising pull-down gate pushes it up, through the gate-drain and channel capacitance of 53 units of switch. On a falling edge the first kick helps the start of the edge and the last one, from the last group's pull-down, holds the pad near 20 mV (the 10% level) for about 40 ps, so the edge stretches at both ends. On a rising edge the kicks fall the other way and compress it.

The fix keeps the interlock and skews the gate drivers instead. Each gate driver turns on through a 12 um PMOS and off through a 2 um NMOS, so the gate that turns off crosses vdd/2 late and meets the gate that turns on, and the two kicks cancel. The per-group both-off time fell to 0 to 5 ps, the overlap is 5 to 9 ps, and the rise and fall now differ by 8 to 15 ps. The runs were a scratch copy of benches/tx_predrv.sp, with every edge and group gap printed, at all four corners with the codes from design/choose_codes.py at each corner (schematic).

The same design closes the isolated zero, because no pull-down group waits for the last pull-up group. In the lone bits of benches/tx_predrv.sp every group's gate now reaches 1.20 V at typical, 1.14 V at slow and slow_cold and 1.28 V at fast (`tx_isolated_gate_min_v`, and `tx_pulldown_isolated_gate_v` for the pull-down alone).
