# cml2cmos: duty-cycle error from the first stage

With a 0.2 mA tail and 6 um PMOS, 3 um NMOS output inverters the converter gave 13 to 17 ps of duty-cycle error at 1 GHz, both outputs staying high too long at every corner. The first stage swings from about 0.25 V to vdd around a centre near 0.75 V, above the 0.58 to 0.65 V trip point of the inverters that follow, and its rising and falling edges differ. Skewing the first inverters towards that centre or dropping the cross-coupled loads made the error worse (38 to 170 ps), and trimming the output PMOS alone left -4.1 ps at slow_cold against +4.4 ps at fast. The fix doubles the tail to about 0.4 mA, which speeds the first stage and narrows the spread over the corners, and sets the output PMOS to 5.75 um. Into the real tx_predrv the error is now 3.2, 3.0, 3.1 and 2.9 ps (typical, slow, slow_cold, fast), without mismatch.

Shown by benches/cml2cmos.sp at all four corners.
