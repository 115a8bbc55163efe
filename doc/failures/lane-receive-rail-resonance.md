# Receive core rail resonance with the whole bus

The lane drew the transmit die's whole bus but only one receive slice. The other fifteen receive slices stood there
as clock loads (`rx_ckload`, `des_ckload`), which draw gate charge from the clock tree and no supply current of
their own, and the receive die kept two bumps a rail and its 307 pF of plain MIM on vdd_rx. With the data slice's
cells (rx_vref, rx_preamp, rx_limit, rx_dbuf, both slicers and des2to8) behind the probe `vcells_rx` and fifteen
times their current drawn on the other wires' branch of vdd_rx, the slicer clock edge missed its 50 ps row:

| Run | Clock edge (ckrx, ckrxb) | Eye height | Margin about vref | vdd_rxd / vdd_rxc noise | vss_rx noise | Bit errors |
|---|---|---|---|---|---|---|
| typical, 492902c | 55.9 ps (55.9, 51.4) | 125.7 mV | 55.2 mV | 116.7 / 116.6 mV | 35.2 mV | 0 of 137 |

The run is `signoff sim signoff/lane.toml lane --corner typical` on the extracted core, with a longer time-out
(`patience = 3`). The "Review of the lane on the drawn core and the two-die bring-up" found the same case on the CI
decks of fa852e1 with the copy added: 55.4 ps at typical, 45.6 ps at slow and 59.3 ps at fast.

The spectrum of vdd_rxc less vss_rx over the compared window peaks at 0.68 GHz. The loop of two vdd_rx bumps (50
pH), the package capacitor's 100 pH and two vss_rx bumps (50 pH) resonates with the 307 pF of MIM near 0.64 GHz,
with a characteristic impedance of 0.81 ohm, and only the cells damp it. A receive slice draws 2.26 mA on average
and 0.65 to 7.6 mA with the pattern (the lane on a871dfd with the receive die on ideal rails), so the fifteen
copies add 34 mA and swing by about 100 mA. The clock receiver (rx_preamp, rx_limit and rx_clkbuf of the clock
wire) sits on the same rail, and its delay follows the ring.

## Fix

The receive die now has the bumps and the damped core decoupling of sixteen slices, as the transmit die has. Its 32
bump sites go 16 to vss_rx, which returns the core current and the terminations' current, 2 to vddq_rx, which feeds
only the reference strings, and 14 to vdd_rx. Twenty of each slice's 28 vdd MIM cells, and twenty of the clock
path's 64, sit in `decap_vdd` with a 16.5 ohm rppd under the MIM. The loop is then 7.1 pH of vdd_rx bumps, 100 pH
of package capacitor and 6.25 pH of ground bumps, 113 pH against the same 307 pF, whose characteristic impedance is
0.61 ohm, and the damped cells put 0.97 ohm in series with 204 pF across it.

The same lane bench on 4695356, on the extracted core, at every corner (`signoff sim signoff/lane.toml lane
--corner C` with `patience = 3`):

| Corner | Clock edge (ckrx, ckrxb) | Eye height | Margin about vref | vdd_rxd / vdd_rxc noise | vss_rx noise | Bit errors | lane_cpu_s |
|---|---|---|---|---|---|---|---|
| typical | 26.0 ps (26.0, 22.2) | 134.4 mV | 61.0 mV | 63.7 / 60.3 mV | 4.6 mV | 0 of 137 | 760 s |
| slow | 18.2 ps (18.2, 11.5) | 126.7 mV | 59.6 mV | 51.6 / 49.3 mV | 3.8 mV | 0 of 131 | 863 s |
| slow_cold | 21.3 ps (21.3, 17.1) | 126.9 mV | 59.1 mV | 52.2 / 49.3 mV | 3.9 mV | 0 of 137 | 847 s |
| fast | 22.2 ps (22.2, 16.9) | 141.1 mV | 63.6 mV | 80.6 / 75.5 mV | 5.9 mV | 0 of 137 | 833 s |

At typical the edge moved from 55.9 to 26.0 ps, and the rail's spectrum now peaks at 2.0 GHz, the bus's own
switching, where it peaked at 0.68 GHz before. The receive clock path needed no rail of its own.

## Operating point

With the copy in place the lane's operating point became harder to find, and which start converged changed from
corner to corner:

| Corner | Schematics' point, with / without the rails' nodeset | Lane from that point |
|---|---|---|
| typical, copy whole from the start | not tried / converges | fails |
| typical, copy ramped in | converges / converges | converges from the first, fails from the second |
| slow, copy ramped in | fails / converges | converges |
| slow_cold, copy ramped in | fails / fails | |
| slow_cold, copy whole from the start | converges / not needed | converges |

The copy is therefore a B source that ramps in over the first nanosecond, long before the reset release at 5 ns,
and the lane tries the schematics' points in the order of the table: with the rails' nodeset and then without it,
first with the copy ramped and then with the copy whole, going on to the next point whenever the lane fails from
one. The final lane deck always has the ramped copy and no rails' nodeset. The rows come from lane runs and
operating-point runs of the lane's decks at each step of this fix, the last on 4695356.
