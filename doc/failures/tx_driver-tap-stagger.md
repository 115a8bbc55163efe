# Uneven stagger of the pull-up groups

A tap ladder of three equal 1 kohm and 20 fF sections with groups of 20, 30, 30 and 20% of the switch gave steps of 115, 55 and 46 ps between the group gates at typical, because the first section also charges every tap behind it and the larger groups loaded their gate drivers more. The pad rose in 164 ps at typical, 236 ps at slow_cold and 108 ps at fast. The fix gives every group the same 53 units of switch, so the four gate drivers match, and tapers the sections (0.7, 1.0 and 1.2 kohm into 10 fF). The spread over the corners narrowed but did not close, because the inverter after each tap switches on a slow RC edge and its delay still follows the corner. The runs were a scratch copy of benches/tx_predrv.sp with the gate crossings written out at typical, slow_cold and fast.
