# tx_pad_edge, attempt 1

The design is the group-switched driver with its two tap ladders (rppd sections of 0.8, 1.2 and 1.4 kohm, each tap
with a 5 fF MIM capacitor and a 1 um by 0.4 um NMOS and PMOS capacitor). The attempt removed the MIM capacitors
and doubled the MOS capacitors (2 um by 0.4 um), so that no tap capacitance follows the capacitor corner.

| Case | Codes pu, pd | pad_edge_min_ps | pad_edge_max_ps |
|---|---|---|---|
| fast | 22, 24 | 187.9 | 204.3 |
| slow_cold | 88, 64 | 196.2 | 207.6 |
| fast_wcs | 32, 38 | 213.5 | 232.3 |
| slow_bcs | 82, 62 | 167.9 | 182.2 |

The runs were `benches/tx_predrv.sp` through a scratch runner with the kit header of each case (schematic), at
the codes that calibration finds on the unchanged driver. The spread between fast_wcs and slow_bcs grew from 41
to 48 ps of centre, because the larger MOS capacitors lengthen the ladder further with fast devices while the
rppd still moves it by about 26 ps. The edge is also too slow everywhere, so the capacitors would have to shrink,
which brings the corner spread back. No further change was tried.
