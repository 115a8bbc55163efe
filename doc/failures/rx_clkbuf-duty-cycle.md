# rx_clkbuf: duty-cycle error from unequal rising and falling delays

The first tree used a 2.5:1 PMOS to NMOS ratio in every stage and a 24 um spine driver, with the phases tied only after the first two stages. Into its lane load (about 0.6 pF a side) ckrx rose in 160 ps and fell in 92 ps, and the duty-cycle error was 33 ps at typical and 49 ps at slow. The spine driver was widened to 16 um of NMOS, its ratio raised and the outputs tied as well. At 6:1 the rising delay became 72 ps shorter than the falling one (70 ps error), and at 3.5:1 the error is still 49 ps at typical, so the driver ratio alone does not set it. This failure is not fixed yet. The next step is to time each stage of the cell in the full bench and balance the stages one by one.

Runs: `python3 -m measure.spice benches/rx_clkbuf.sp` (figure rx_clkbuf_duty_error_ps) with the driver at 6:1 and at 3.5:1.
