# tx_return_loss, attempt 1

The design is the group-switched driver (four groups a leg, each group's pull-up and pull-down gates interlocked by cross-coupled NAND gates) with pad_esd unchanged. benches/return_loss_tx.sp holds the data and clock pads with the driver pulling up (pad at vddq/2 into the 50 ohm port) and pulling down (pad at 0 V), and the figure is the worst case up to 2 GHz.

| Corner | Codes pu, pd | Worst case | Return loss |
|---|---|---|---|
| typical | 46, 44 | pulling up | 12.83 dB |
| slow | 92, 78 | pulling up | 14.43 dB |
| slow_cold | 89, 66 | pulling up | 13.19 dB |
| fast | 21, 24 | pulling up | 12.05 dB |
| fast | 46, 44 (typical codes) | pulling up | 11.70 dB |

The runs were benches/return_loss_tx.sp through a scratch runner with the kit header of each corner (schematic). Every case is worst at 2 GHz. Pulling up at fast, the pad looks like 34 - 14j ohm there, which is about 40 ohm in parallel with 830 fF: the pad and ESD diodes give 200 fF, and the rest is the channel of the 212 pull-up switch units that are on, whose gates the gate drivers hold at AC ground. At each corner's own codes the row is met with 0.05 dB to spare at fast. The lane runs the typical codes at every corner, and there the driver sits near 40 ohm at fast and the row is missed until calibration picks the code at each corner.
