# Flow: hold repair on the ports cost setup

The first constraints timed the ports from the clock port and gave clk125 its lag behind clk250 (0.05 to 0.6
ns) as early and late source latency. A run at 30% utilisation (commit 45f0fb2 with its settings overridden on
the command line) ended with -78 ps of setup slack at slow on `reg_addr[0]` to `reg_rdata[5]`, whose path held
six hold buffers (`sg13g2_dlygate4sd3_1`), 4.2 ns of the 9.1 ns arrival, and -59 ps of hold slack at fast.

Two things put the buffers there. An input with no minimum delay from the port reaches its register about a
clock tree's latency (0.6 ns at fast, 1.3 ns at slow) before the register's clock, so every `tx_data` and
register input needed hold delay, which is about three times longer at slow. And the early and late latency
applied to both ends of every clk125 path, so each one carried 0.55 ns of spread that no real path has. A
second run with the port budgets counted from the mean clock arrival at the registers (the sign-off tool's
`at_mean_arrival`, read again after the tree) still put 1,560 hold buffers on the output ports for the second
reason and missed fast hold by 54 ps.

The constraints now give clk125 and clk125r a single source latency of 0.3 ns, the middle of the range, and
put the rest in an inter-clock uncertainty between each clock and its partner (0.35 ns setup, 0.3 ns hold).
The flow then inserted 110 hold buffers in all and closed both checks at both corners (development run of
9c4943a's constraints, `flow/report.tcl`: setup 0.21 and 0.66 ns, hold 0.20 and 0.05 ns at slow and fast).
