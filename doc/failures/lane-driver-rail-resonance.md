# Driver rail resonance in the packaged lane

With ideal supplies the typical lane gave a 141 mV eye at the receive pad. Once each rail and die ground was given its package, grid and MIM decoupling, and vddq carried the other fifteen drivers switching together, the typical lane (schematic, `signoff sim signoff/lane.toml lane --corner typical`) gave these figures:

| Package | vddq noise | Transmit ground bounce | Eye height | Worst slicer edge |
|---|---|---|---|---|
| one 250 pH group for each rail and die ground, 34 pF on vddq | 541 mV | 198 mV | 79 mV | 140 ps |
| the same with 154 pF on vddq and break-before-make on the other drivers | 378 mV | 184 mV | 84 mV | 148 ps |
| 50 pH bumps to the package planes, 300 pH balls behind 100 nF of package decoupling | 226 mV | 62 mV | 114 mV | 54 ps |

Noise is peak to peak against the die's own ground over the 127 compared bits. The last run still misses the 50 ps row for the slicer clock. The same package at fast gave 335 mV of vddq noise, 81 mV of ground bounce, a 98 mV eye and 58.8 ps at the worst slicer edge, where the even slicer's edges spread from 24 ps early to 51 ps late and the odd slicer's from 4 ps early to 59 ps late around the centre of a 363 ps opening. In it the vddq rail rings at about 0.9 GHz with up to 60 mV each way around 0.4 V. The ring is the on-die MIM (154 pF for sixteen drivers) against the loop of the vddq bumps, the package capacitor's inductance and the ground bumps (about 200 pH), and the drivers' 6 ohm load damps it only to a Q near 5. The current of sixteen drivers moves between 0 and 64 mA with the pattern, so the ring never dies out, and it modulates the driver swing and, through the transmit ground, the clock path's delay.

The fix is open and belongs to the driver rail's design: damp the rail (decoupling with series resistance or a resistive grid of about the rail's 1.1 ohm characteristic impedance), give vddq more bumps so that the loop inductance falls, or add decoupling so that the ring moves well below 1 GHz. The lane keeps the last package of the table until one of these is chosen.
