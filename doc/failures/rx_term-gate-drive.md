# Termination switches short of gate drive at the received high level

The termination's segments copied the driver pull-down: an NMOS switch at the pad with its gate at vdd, an rppd and a code switch at ground. At the received high level the switch's source sits near the pad voltage, so its overdrive falls and the segment's resistance rises with the level. With the pad held at 0.4 vddq (152 to 172 mV) and the typical codes, the receive return loss was 10.8 dB at slow and 11.3 dB at slow_cold on the data pad, and 11.1 and 11.4 dB on the clock pad, while the same pads at 0 V gave 12.9 and 13.2 dB. The always-on switch gates also put about 0.8 fF of channel capacitance per unit on the pad.

The fix drops the pad switch. Each segment is now an rppd of 12.5 um (6.5 kohm) from the pad to a code switch at ground, which has full Vgs and almost no Vds, so the segment stays linear over the received levels. The code range is 79 to 32 ohm at typical, 89 to 36 ohm at slow, 86 to 34 ohm at slow_cold and 71 to 28 ohm at fast, with a step of 0.66 to 0.83%. At each corner's own code the worst receive return loss of the six cases is 14.1 dB (fast), 14.6 dB (typical), 15.1 dB (slow) and 15.1 dB (slow_cold), and at the typical code 14.2 to 14.6 dB at the other corners. The runs were benches/return_loss_rx.sp through a scratch runner at all four corners (schematic).
