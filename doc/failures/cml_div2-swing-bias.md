# cml_div2 and cml_clkbuf: swing fell below 0.55 V at the slow corner

The first tail bias was a rppd resistor from vdd into a diode-connected NMOS, mirrored into
the tails. Its current follows vdd minus Vgs, which is smallest at the slow corner, so the
divider swung only 408 mV per side there (521 mV at slow_cold) and the clock buffer 499 mV. Both
cells now take their bias from a replica of one conducting branch whose low level an error
amplifier holds at 0.48 vdd, so the swing follows vdd and stays between 0.58 and 0.75 V at
every corner.

The runs that showed it were
`SIGNOFF_CORNER=slow python3 -m measure.spice benches/cml_div2.sp` (cml_div2_swing_mv = 407.6)
and the same command for benches/cml_clkbuf.sp (cml_clkbuf_swing_mv = 498.5), with the
resistor bias.
