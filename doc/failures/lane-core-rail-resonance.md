# Transmit core rail resonance with the whole bus

The lane drew the core current of its own data slice and clock path on vdd_tx, but the other fifteen transmit
slices stood there only as clock loads. Their serialisers, converters, pre-drivers and gate drivers were missing,
and the transmit core rail showed 12 to 19 mV of noise. With the data slice's own cell current drawn fifteen
times more from the other wires' branch (`fslices`, every slice switching with the victim's bits), the core rail
rang near 0.9 GHz:

| Corner | vdd_txd noise | Clock edge from the opening's centre | ckrx duty error | Eye height |
|---|---|---|---|---|
| typical | 69.5 mV | 33.6 ps | 1.1 ps | 132.4 mV |
| fast | 105.0 mV | 38.8 ps | 3.2 ps | 138.9 mV |

Each row is one `signoff sim signoff/lane.toml lane --corner C` run of the working tree on 4e8d0e8 with the
bus current and the spine coupling added (extracted core, 137 bits, no errors). The spectrum of vdd_txd at fast
peaks at 0.92 GHz. The rail's 307 pF of MIM (28 cells a slice, 64 along the clock path) rings against the
vdd bumps, the package capacitor's inductance and the ground bumps, about 119 pH, whose characteristic impedance
is 0.62 ohm, and the bus's gate drivers move up to 160 mA with the pattern. The noise reaches the forwarded
clock through the transmit clock path.

## Fix

The core rail is damped as vddq is. Twenty of the 28 vdd MIM cells of each transmit slice, and twenty of the
clock path's 64, sit in the new cell decap_vdd in series with a 16.5 ohm rppd under the MIM. For seventeen
slices that is 0.97 ohm in series with 204 pF, near the rail's characteristic impedance, and the slice's MIM
area is unchanged. The same runs with the damped rail:

| Corner | vdd_txd noise | Clock edge from the opening's centre | ckrx duty error | Eye height |
|---|---|---|---|---|
| typical | 41.4 mV | 26.8 ps | 1.7 ps | 134.0 mV |
| fast | 52.9 mV | 29.3 ps | 0.9 ps | 139.3 mV |
