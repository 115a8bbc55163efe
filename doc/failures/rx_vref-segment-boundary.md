# rx_vref: large steps at the segment boundaries

The first DAC put a 16-unit fine string of 2.4 kohm units across the selected 500 ohm coarse segment through three 2 um NMOS switches on each side, with a half-length top unit. The fine-string current drops about 0.7 mV across each switch tree, so the fine taps spanned less than the segment and the step into the next segment was 1.5 to 1.9 LSB (DNL up to 0.9 LSB at typical). The coarse switches were widened to 6 um, the fine units cut to 1.6 kohm and the top fine unit shortened to 1.2 um, which makes the boundary step equal to a fine step. The worst DNL is now 0.11, 0.23, 0.17 and 0.06 LSB (typical, slow, slow_cold, fast), and the DAC stays monotonic by construction because every fine tap lies between the two ends of its own segment.

Run: a DC operating point at the codes on each side of every segment boundary, then `python3 -m measure.spice benches/rx_vref.sp` (rx_vref_dnl_lsb) at each corner.
