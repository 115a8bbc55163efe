# Pad capacitance of hard-driven switch gates

The first version of the shared-gate driver kept the earlier unit of 1 um of switch per 6.8 kohm and drove each group gate from an inverter. The pad then looked like 1.08 pF at 1 GHz and the return loss at typical was 10.6 dB, because the switch gates are now AC ground and the on pull-up's channel, its rail-side junction and its rppd all hang on the pad (an AC run of one leg gave 489 fF for the pull-up that is on and 153 fF for the pull-down that is off). The fix narrows the switch to 0.4 um per unit, shortens the rppd to 6.5 um and moves the code devices to the rail end of each segment, where the rppd hides them. Return loss at typical went to 12.9 dB at code 51. The runs were a scratch copy of benches/return_loss_tx.sp at typical, fast and slow_cold.
