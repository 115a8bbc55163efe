# Tap delays from RC stages with sharpening inverters

A version that fed each pull-up group from its own rppd into an inverter pair, to make every group switch sharply, made things worse. The stagger from the first to the last group grew to 275 ps at fast and 395 ps at slow_cold, because a slow RC edge into an inverter turns every change of the trip point into a large change of delay. The passive ladder feeding the slice NAND gates directly was kept instead. The run was a scratch copy of benches/tx_predrv.sp at the four corners.
