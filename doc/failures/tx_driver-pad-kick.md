# Pull-down gate edges kicking the pad

With the pull-down gates switched by a plain inverter in about 20 ps, the pad dipped by 70 mV when the pull-down turned off and rose by 60 mV when it turned on, through the gate-drain capacitance of 212 um of switch into the 25 ohm that the pad sees. The fix puts rppd resistors in the pull-down gate path (12 kohm per unit for turn-on, 8 kohm for turn-off), which brought the kick on the settled low to 22 to 40 mV over the corners (`tx_pad_low_kick_mv` in benches/tx_predrv.sp). A slower turn-on would lower it further but delays the pull-down more, so the kick is still open.
