# rx_clkbuf: duty-cycle error from unequal rising and falling delays

The first tree had three stages and a spine driver at a 3.5:1 PMOS to NMOS ratio, with the phases tied after every stage. Into its lane load it gave 47 to 49 ps of duty-cycle error at typical, with ckrx high for 549 ps. Timing each node showed that stage 3 alone made the error, since its falling delay was 44 ps longer than its rising delay. The cause is the load. About a third of it is slicer tail gates, whose gate charge lies almost all above the NMOS threshold. A rising edge reaches mid-rail before most of that charge is needed, while a falling edge must remove it first, so the driver needs a stronger NMOS than a gate-loaded inverter. Raising the ratio, as the earlier attempts did, made the error worse. The tree now has four stages, so the equal 2.5:1 stages 1 to 3 cancel in pairs, and a 2.1:1 spine driver. Its error is at most 1.1 ps at the four corners.

Runs: `python3 -m measure.spice benches/rx_clkbuf.sp` at each corner (figure rx_clkbuf_duty_error_ps). The old tree gave 47.2 ps at typical, a four-stage tree with a 2.5:1 driver gave +8.7 ps, and 2:1 gave -1.6 ps.
