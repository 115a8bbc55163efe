# Channel far-end coupling out of reach with geometric coupling

With the inductive coupling that the assumed cross-section gives over a solid plane (0.25 to 0.3, against 0.06 capacitive), the ladder met the -3.0 dB insertion loss but gave only -34.9 to -32.2 dB of far-end coupling at 1 GHz, against the -26 dB target. The loss makes the line about as resistive as it is inductive at 1 GHz, and that damps the far-end coupling of a given coupling coefficient by several dB. The fix was to fit the inductive coupling together with the DC resistance (`fit()` in the model), which gives 0.499. That value is about twice the solid-plane estimate, and the model states this next to the value.

The run that showed it:

```
python3 -c "from dataclasses import replace; from model import channel; print(channel.figures(replace(channel.TRACE, inductive_coupling=0.25)))"
```
