# Driver rail resonance in the packaged lane

With ideal supplies the typical lane gave a 141 mV eye at the receive pad. Once each rail and die ground was given its package, grid and MIM decoupling, and vddq carried the other fifteen drivers switching together, the typical lane (schematic, `signoff sim signoff/lane.toml lane --corner typical`) gave these figures:

| Package | vddq noise | Transmit ground bounce | Eye height | Worst slicer edge |
|---|---|---|---|---|
| one 250 pH group for each rail and die ground, 34 pF on vddq | 541 mV | 198 mV | 79 mV | 140 ps |
| the same with 154 pF on vddq and break-before-make on the other drivers | 378 mV | 184 mV | 84 mV | 148 ps |
| 50 pH bumps to the package planes, 300 pH balls behind 100 nF of package decoupling | 226 mV | 62 mV | 114 mV | 54 ps |

Noise is peak to peak against the die's own ground over the 127 compared bits. The last run still missed the 50 ps row for the slicer clock. The same package at fast gave 335 mV of vddq noise, 81 mV of ground bounce, a 98 mV eye and 58.8 ps at the worst slicer edge. In it the vddq rail rang at about 0.9 GHz with up to 60 mV each way around 0.4 V. The ring was the on-die MIM (154 pF for sixteen drivers) against the loop of the vddq bumps, the package capacitor's inductance and the ground bumps (200 pH), and the drivers' 6 ohm load damped it only to a Q near 5. The current of sixteen drivers moves between 0 and 64 mA with the pattern, so the ring never died out. It modulated the driver swing and, through the transmit ground, the clock path's delay.

## Fix

The rail is now damped and its loop is shorter. Both changes leave the slice's MIM area as it was.

- Twelve of the sixteen vddq MIM cells of each transmit slice sit in the cell decap_vddq, in series with an rppd of 16.5 ohm (20 um by 1 um, placed under the MIM). For the sixteen data slices and the clock wire that is 0.97 ohm in series with 122 pF, close to the rail's characteristic impedance. The other four cells stay plain, so the drivers' edges still find charge close by at high frequency.
- A 100 um by 300 um slice has room for two bump sites beside its signal bump at the 100 um pitch. The transmit die's 32 sites go 16 to vss_tx, 8 to vddq_tx and 8 to vdd_tx. Each bump with its microvia to the package plane is taken as 100 pH and 20 mohm, and like bumps divide the group's inductance. This ignores their mutual inductance, which raises the group's inductance somewhat. The former 50 pH groups are two such bumps, and the receive die keeps them.

The loop is then 12.5 pH of vddq bumps, 100 pH of package capacitor and 6.25 pH of ground bumps, 119 pH in all, against 163 pF of MIM (the sixteen data wires and the clock wire). Its characteristic impedance is 0.85 ohm. The package capacitor's inductance is unchanged and now sets most of the loop.

The operating point of the fast lane failed in gmin and source stepping with the new decoupling counts, on the latches of the transmit and receive logic, although the same deck with the former network converged. The power network now gives every rail and die ground a nodeset at its supply or 0 V, and the fast deck converges.

## Rail impedance

`python3 design/rail_impedance.py --corner CORNER` sweeps the power network alone, with a 1 A AC current between vddq_rep and vss_tx and the drivers as a 12.5 ohm load, and prints the impedance that the drivers see. `--reference` sweeps the former network (16 plain cells a slice, two bumps a group). These are schematic runs.

| Corner | Former network, peak | Lane network, peak |
|---|---|---|
| typical | 7.17 ohm at 1.02 GHz | 1.35 ohm at 1.55 GHz |
| slow | 6.87 ohm at 0.98 GHz | 1.29 ohm at 1.59 GHz |
| fast | 7.49 ohm at 1.07 GHz | 1.46 ohm at 1.52 GHz |

At typical the lane network stays below 1.2 ohm up to 1.2 GHz and falls to 0.63 ohm at 5 GHz.

## Lane runs

Each row is one `signoff sim signoff/lane.toml lane --corner CORNER` run of the schematic. The typical run used the network without the nodeset. The others used the committed network. The slow_cold run stopped at its operating point, as described above.

| Corner | Bit errors | Eye height | Eye width | Worst slicer edge | Energy | vddq_d noise | vss_tx noise | vdd_txd noise | vdd_txc noise | Lane CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0 of 139 | 132.0 mV | 0.845 UI | 23.0 ps | 4.79 pJ/bit | 78.2 mV | 7.8 mV | 10.8 mV | 10.3 mV | 641 s |
| slow | 0 of 137 | 119.1 mV | 0.890 UI | 20.6 ps | 3.79 pJ/bit | 63.8 mV | 6.5 mV | 6.1 mV | 6.0 mV | 612 s |
| fast | 0 of 139 | 139.6 mV | 0.825 UI | 21.9 ps | 6.02 pJ/bit | 93.9 mV | 8.8 mV | 15.9 mV | 15.5 mV | 726 s |

The worst slicer edge (clock_offset_ps) now keeps more than 26 ps from the 50 ps row at typical, slow and fast, and the eye is at least 119 mV against the 80 mV row.

## Open: the slow_cold operating point

The lane at slow_cold still fails before its transient. Dynamic gmin, true gmin and source stepping fail, and the transient operating point stops with a time step too small at the transmit pad's ESD diode. Operating-point runs of the same slow_cold deck (schematic) show that the lane's network fails with or without the nodeset, and so does the former network with only the new bump counts, or with only the damped cell. The former network converges, by dynamic gmin stepping. Neither 100 gmin steps, nor 100 source steps, nor a transient operating point with a 50 ps step and a supply ramp helped, and at fast a 1 Tohm shunt on every node did not help either. The operating point of the whole lane is therefore fragile at the cold corners, and a small change of the decoupling decides whether the stepping succeeds. It needs a start that does not rely on that luck, which belongs to the solver options and reset of the lane deck rather than to the rail. No slow_cold lane figure exists for the damped rail.
