# cml2cmos at the crossed corners, attempt 1

The converter meets its 4 ps at the four locked corners but gives 9.2 ps at fast_hot_low and 6.2 ps at fast_wcs.
Its first inverters each see one side of the CML stage alone, whose crossing sits near 0.45 V, and the half-size
cross-coupled pair only partly averages out what each adds. The output PMOS at 1.9 times the NMOS cancels the rest
only where the rppd bias and the devices move together, as they do at the locked corners.

The attempt kept the output inverters and changed the first stage. The tail rose from about 0.4 to 0.6 mA, a third
of the bias came from a PMOS beside a shorter rppd, the cross-coupled pair became 0.7 of the first inverters in
converters with stage=1 (the ck500 spine converters kept the half-size pair), and the first inverters' PMOS went
from 2 um to 1.9 um.

| Corner | cml2cmos_dcd_ps before | with the attempt | serialiser setup (ps) before | with the attempt |
|---|---|---|---|---|
| typical | 3.24 | 0.81 | 436 | 451 |
| slow | 3.01 | 1.99 | 153 | 164 |
| slow_cold | 3.06 | 1.48 | 194 | 233 |
| fast | 2.85 | 3.52 | 623 | 631 |
| fast_hot_low | 9.16 | 3.04 | 481 | 493 |
| fast_wcs | 6.15 | 1.98 | 580 | 595 |
| slow_bcs | 0.49 | 0.69 | 196 | 207 |

The locked corners are from `signoff sim signoff/lane.toml txblocks --corner C`, the crossings from
`python3 design/crossed_corners.py --bench txblocks --jobs 1` (schematic). The figures before are those of the
document "Crossed corners" and of the closing CI run.

The converter met the duty cycle everywhere, but the lane did not take it. At slow the lane met every row (0 wrong
bits of 139, an eye of 126.2 mV and 0.90 UI) with the slicer clock 28.6 ps from the eye centre, against 20.9 ps
before. At fast the lane found no operating point, with the rails' nodeset or without it: ngspice stopped with
"Timestep too small" at the transmit pad's ESD diode after singular-matrix warnings at a driver gate and at the
clock loads (failure note "Operating points of the lane and the receive deck"). The cause was not traced, so the
converter stays as it was and the crossing stays pending.
