# clock_trim, attempt 1

The design is `rx_cktrim` with half the DAC unit: the PMOS reference diode `xmpdiode` at m=32 in place of 16, so that each source unit carries about 0.4 uA, 1 mV on ref, and the lift source `xmhalf` at m=2, so that the lift stays at about 320 nA and becomes half of the finer step on the lane's clock. Nothing else changed. The range is then 16 mV either side of the middle code, where the 8 mismatch samples at slow had asked for -8 to +4 mV with the present step.

The runs were `signoff sim -j 1 signoff/lane.toml clockedge --corner CORNER --samples 0` and `signoff sim -j 2 signoff/lane.toml clockedge --corner slow --samples 8` (schematic).

| Run | trim_code | clock_offset_ps | Duty error (ps) | Spacing error (ps) | Present cell: duty, spacing (ps) |
|---|---|---|---|---|---|
| slow_cold | 15 | 11.6 | 1.7 | 0.3 | 10.9, 9.3 |
| fast | 16 | 8.8 | 3.6 | 3.2 | 10.3, 9.8 |
| slow, sample 1 | 13 | 7.8 | -2.8 | 4.1 | -3.9, 2.9 |
| slow, sample 2 | 16 | 20.1 | 1.0 | 3.9 | -4.3, -1.5 |
| slow, sample 3 | 11 | 8.9 | 1.7 | 6.9 | -0.7, 4.5 |
| slow, sample 4 | 23 | 8.7 | -5.2 | -3.2 | 1.9, 3.9 |
| slow, sample 5 | 16 | 14.3 | 3.2 | 2.0 | -2.2, -3.4 |
| slow, sample 6 | 15 | 17.3 | -2.7 | 3.7 | -2.6, 3.9 |
| slow, sample 7 | 18 | 10.8 | 0.1 | -1.1 | -2.0, -3.2 |
| slow, sample 8 | 15 | 6.4 | -6.0 | 0.6 | 5.1, 11.8 |

The finer step takes the quantisation out at slow_cold and fast, where ckrx is now within 1.7 and 3.6 ps of half the period, and it brings the worst spacing of the rises under mismatch from 11.8 to 6.9 ps. It does not meet the tree's 4 ps share. In sample 3 the rises are still 6.9 ps off with ckrx's duty within 1.7 ps, and in sample 8 ckrx is 6.0 ps off with the rises within 0.6 ps. What is left is the skew of ckrxb against ckrx, which a duty comparator cannot see, and a difference between the search on a quiet wire and the measurement with the data running, which has not been separated. The worst clock edge moved from 18.7 to 20.1 ps. The cell was therefore not kept. The `cktrim` rows and the model's trim step (`TRIM_STEP_PS` in the model's tables) were not rerun for it, and would both change with the step.
