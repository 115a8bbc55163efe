# Pad edge set by one RC per switch gate

The first driver shaped the pad edge with an rppd resistor in series with every switch gate, all slices switching together. The pad's 10-90% rise spread from 155 ps at fast to 259 ps at slow_cold, because the pull-up conducts only in the top part of its exponential gate swing and that part moves with the threshold and with vdd. Moving capacitance onto the gate (an NMOS capacitor) and strengthening the gate inverter did not change the spread. The fix splits each leg into four groups on a tapped rppd ladder, so the edge comes mostly from the stagger between groups, and the spread fell to 135 to 210 ps. The runs were a scratch copy of benches/tx_predrv.sp with an ideal-edged pre-driver at the four corners.
