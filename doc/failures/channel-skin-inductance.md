# Skin branch with too much internal inductance

The first skin branch was fitted to a resistance that grows with the square root of frequency above a 1433 ohm/m DC value. To reach the loss target its R || L stages then held 477 nH/m of internal inductance, 1.8 times the outer inductance of a 50 ohm line, so the line impedance at 1 GHz rose to 81 ohm and the return loss fell to 9.8 dB. Because the stages are causal, a large resistance rise at 1 GHz always brings a large inductance with it. The fix was to size the stages from the internal inductance of the trace and plane at DC (150 nH/m) and fit the DC resistance instead, which lands at 2248 ohm/m, 5% above bulk copper for the 5 um by 1.6 um trace. The line impedance at 1 GHz is now 71 ohm and the return loss 11.1 dB.

The run that showed it:

```
python3 -c "from dataclasses import replace; from model import channel; t = replace(channel.TRACE, resistance=1433, internal_inductance=477e-9, inductive_coupling=0.623, capacitive_coupling=0.10); print(channel.figures(t), abs(t.characteristic_impedance(1e9)))"
```
