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

The converter met the duty cycle everywhere. At first the lane did not take it: at fast it found no operating
point, with the rails' nodeset or without it. On fe1fa5a the lane met every row with it at all four corners
(`signoff sim signoff/lane.toml lane --corner CORNER`, schematic, with the B bit sources of the attempt record
"Lane CPU time: B bit sources, attempt 2"):

| Corner | Bit errors | Eye height | Eye width | Worst slicer edge |
|---|---|---|---|---|
| typical | 0 of 139 | 132.6 mV | 0.87 UI | 18.1 ps |
| slow | 0 of 139 | 126.2 mV | 0.91 UI | 21.2 ps |
| slow_cold | 0 of 139 | 125.1 mV | 0.885 UI | 22.5 ps |
| fast | 0 of 137 | 138.7 mV | 0.89 UI | 24.9 ps |

The converter is therefore taken. The lane's operating point stays fragile (failure note "Lane operating point:
Newton divergence"). With the PWL bit sources the typical lane needed its second start.
