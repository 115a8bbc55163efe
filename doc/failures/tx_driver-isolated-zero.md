# Pull-down missing in an isolated zero at the slow corners

The pull-down waits for the last pull-up group to turn off, which at slow happens about 450 ps after the input edge, while the next rising input turns it off again about 200 ps after that edge. In an isolated zero the pull-down gate therefore peaks at only 0.85 V (slow) and 0.72 V (slow_cold), so that bit sees little source termination. The gate's late rise and fall also kick the pad back across the 10% level, and `tx_pad_rise_ps` in benches/tx_predrv.sp reads about 470 ps at both slow corners. The group-by-group hand-over of tx_driver-group-handover.md closes it, because no pull-down group waits for the last pull-up group any more. The run was benches/tx_predrv.sp at all four corners (`tx_pulldown_isolated_gate_v`).
