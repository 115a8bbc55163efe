# tx_return_loss, attempt 2

The design is the group-switched driver of attempt 1 with the pull-up code devices (and the always-on base
device beside them) narrowed, so that a bit that is off loads the pad less through its segments. Each variant
kept the switches, the gate drivers and pad_esd, and shortened the rppd of its leg so that the unit resistance
stayed near the old one. Variant A only turned the 6 um code devices round, so that the segment side sits on
the inner diffusion.

| Variant | Pull-up code device, rppd | Pull-down code device, rppd | Codes pu, pd at fast | Pulling up, fast | Pulling down, fast | Pulling up, typical |
|---|---|---|---|---|---|---|
| as built | 6 um (ng 4), 6.5 um | 3 um, 7.6 um | 22, 24 | 12.07 dB | 13.18 dB | 12.83 dB |
| A | 6 um (ng 4), turned round, 6.5 um | as built | 22, 24 | 12.42 dB | 13.18 dB | 13.16 dB |
| B | 3 um, 6.17 um | as built | 24, 24 | 13.59 dB | 13.18 dB | 14.14 dB |
| C | 2 um, 5.85 um | as built | 26, 24 | 14.13 dB | 13.18 dB | 14.65 dB |
| D | 1 um, 4.9 um | as built | 33, 24 | 14.82 dB | 13.18 dB | 15.20 dB |
| E | 2 um, 5.85 um | 1 um, 6.64 um | 26, 24 | 14.13 dB | 14.36 dB | 14.65 dB |
| F | 2 um, 5.85 um | 1.5 um, 6.9 um | 26, 22 | 14.13 dB | 13.99 dB | 14.65 dB |

The runs were `benches/return_loss_tx.sp` through a scratch runner with the kit header of each corner
(schematic), at the codes that the zcal search reaches on each variant's own leg sweep. With the pull-up fixed,
the pull-down at fast became the worst case at 13.18 dB, which is why E and F also narrow the pull-down's code
device. D gains another 0.7 dB but moves the typical pull-up code from 46 to 65, and it was not run at the
slow corners, where C already moves the code from 90 to 101. E was kept, with the pull-up taps' MOS capacitors
widened to hold the fast rise off 150 ps. At slow and slow_cold it gives 15.23 and 14.25 dB with the pull-up at
code 101, and the `blocks` bench gives the same figures at all four corners (failure note "Pull-up code devices
loading the transmit pad").
