# Divider row: outputs out of lock and the ck500 converters

The rows `divider_toggle` of the lane and `divider_toggle_extracted` of the drawn core take `fmax_ghz` from
the divider bench, which sweeps ck1g from 1.0 to 4.0 GHz in 0.5 GHz steps and stops at the first frequency
that cml_div2 does not halve. The bench runs the extracted cml_div2, cml_clkbuf and cml_mux2 with the
schematic of the three `cml2cmos` converters that load ck1g and the divider's I and Q outputs, as in the lane.

## Case

A frequency passed when every period between successive rising zero crossings of I and of Q lay within 5% of
two input periods. In the bench's window of 15 input periods after 6 of settling, synthetic outputs at 0.48,
0.49, 0.51 and 0.52 of a 2 GHz input pass that test, although each slips about 2 to 4% of a period every
period. At 0.48 f the last crossing lies a quarter of an output period, half an input period, off its place.
A clean 0.5 f output with 1 uV of swing passed too. A CML divider out of lock runs at its own frequency, which
at fast gives periods of 745 to 752 ps (failure note Divider row: crossing count and ideal-tail loads, section
Figures). For inputs of 2.6 to 2.8 GHz that is within 5% of two input periods, so a divider that lost lock
there could have been counted. Nothing looked at the converters' ck500 I and Q outputs either.

## Cause

The check judged each period alone and never the place of a crossing, so a small error in every period went
unseen. It had no floor on the swing, and it read only the CML outputs.

## Fix

Each output is now judged on four counts. Every rising crossing in the window must lie within 5% of an output
period of a grid of two input periods laid from the first crossing, and each period must still lie within 5%
of two input periods. Each output must swing a least amount, peak to peak and differentially, in every one of
its periods. The converters' outputs (`ck500i` against `ck500ib`, and `ck500q` against `ck500qb`) are judged
the same way as I and Q, and all four must pass for the frequency to count.

| Constant | Value | Reason |
|---|---|---|
| `GRID_TOLERANCE` | 5% of an output period | 0.49 f leaves it within 3 periods, and I and Q stay within 0.06% wherever they lock |
| `TOLERANCE` | 5% of an output period | each period, as before |
| `LEAST_SWING` | 0.6 V | the converter's input pair needs about 0.3 V of differential input |
| `LEAST_CONVERTER_SWING` | 1.5 V | one side stuck reads at most vdd, 1.32 V at fast |

The converter's need was read from a DC sweep of `cml2cmos` (`drive=6 stage=3`) at slow, outside signoff
with signoff's slow header, one input held at 0.84 V and the other swept. The first stage's differential
output reaches 0.67 V at 0.2 V of input and 0.85 V at 0.3 V, against 0.88 V at 0.34 V. The sweep deck was
not kept.

## Figures

Extracted netlists of the drawn cells, with the converters from their schematic. Each corner is one run of
`signoff sim signoff/lane.toml divider --corner CORNER` on commit 5f2914b. The old column is the figure that
the period check gave in the CI run on 5e671f5, as quoted in caelum-bridge, section Results.

| Corner | fmax old (GHz) | fmax new (GHz) | First failing input | What fails | Swing a side at 1 GHz (mV) | I to Q (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| typical | 3.0 | 2.5 | 3.0 GHz | ck500i and ck500q rise once in the window | 672.5 | 501.07 | 189 |
| slow | 2.5 | 2.0 | 2.5 GHz | ck500i held high, ck500q held low | 619.6 | 501.00 | 177 |
| slow_cold | 3.0 | 2.0 | 2.5 GHz | ck500i never crosses ck500ib, ck500q held low while ck500qb toggles | 655.6 | 501.17 | 131 |
| fast | 3.5 | 3.5 | 4.0 GHz | I and Q out of lock, ck500i held high | 710.2 | 500.92 | 292 |

The drawn-core configuration (`signoff sim signoff/cml_core.toml divider --corner slow`, same commit) gives
the same figures at slow (2.0 GHz, 619.6 mV, 501.00 ps, 131 CPU s). It was not run at the other corners. Both
rows need 1.5 GHz, the lane's at slow and the drawn core's at every corner, and every corner gives at least
2.0 GHz. The swing and I to Q spacing are unchanged.

Where fmax fell, the divider itself still locks at the first failing input, with its crossings within 0.06%
of the grid and a swing of 0.78 V (slow), 0.86 V (slow_cold) and 0.83 V (typical) peak to peak. Its
converters, each driving a 340 fF ck500 spine, no longer follow. At slow and 2.0 GHz they pass, but with
little room. ck500q peaks at 0.91 V of the 1.14 V rail, and the delay from I to ck500i rises from 369 to
426 ps through the window, 5 ps in the last period, which puts ck500i's crossings 4.2% off the grid against
the 5% allowed. The lane runs ck500 at 500 MHz (ck1g at 1 GHz), where both converters swing from rail to rail
on the grid at every corner.
