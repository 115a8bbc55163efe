# Divider study

The first divide-by-two of the 1 GHz clock (cml_div2) is CML, and the dividers after it (cmos_div2) are static CMOS. The split and the CML tail current follow the hybrid multiplexer method of Shinmyo, Hashimoto and Onodera, "Design and Measurement of 6.4 Gbps 8:1 Multiplexer in 0.18 um CMOS Process", sections II and III: you plot the highest frequency that each kind of divider divides against its supply current, take CMOS wherever it divides with margin, and set the CML tail current from its curve with margin for the slowest corner.

![Divided input frequency against supply current](img/divider_study.png)

## How the curves are made

design/divider_study.py takes the committed cells and scales every transistor width by a factor, with each rppd scaled the other way, so that factor 1 is the cell as drawn in cells/. Each divider is loaded with its real next stage and wire. cml_div2 drives a cml2cmos on I and on Q through its own 25 um wires, and cmos_div2 drives the next cmos_div2, the ck250 pin of ser_cmos8to2 and 100 um of wire (20 fF). The CML clock swings from vdd - 0.55 V to vdd on each side through 50 ohm, and the CMOS clock swings rail to rail through 100 ohm. Edges are 50 ps, or 15% of the period above 3 GHz.

Each of a fixed list of 16 input frequencies (0.25 to 10 GHz) gets one transient of 6 settling and 15 counted input periods. A divider passes when its output crosses the upper threshold rising and the lower threshold falling 7 or 8 times each in the count. The thresholds are +0.2 V and -0.2 V of differential output for CML, and 0.7 and 0.3 of vdd for CMOS. The figure that is plotted is the highest listed frequency below which every listed frequency passes. The current is the divider's average supply current, taken at 1 GHz for CML (it hardly changes with frequency) and at every passing frequency for CMOS.

Run it with

```
python3 design/divider_study.py
```

It sweeps typical and slow for the plot and repeats the CML sweep at slow_cold, on two ngspice processes, in about 25 minutes of wall time. Scratch decks and logs go to build/divider_study/.

## Results

| cml_div2 scale | Current, typical (mA) | fmax, typical (GHz) | Current, slow (mA) | fmax, slow (GHz) | fmax, slow_cold (GHz) |
|---|---|---|---|---|---|
| 0.25 | 0.098 | 1.5 | 0.074 | 1.0 | 1.25 |
| 0.4 | 0.178 | 2.0 | 0.145 | 1.75 | 2.0 |
| 0.6 | 0.285 | 3.5 | 0.235 | 3.0 | 3.0 |
| 1 (cell) | 0.487 | 5.0 | 0.400 | 4.0 | 4.0 |
| 1.5 | 0.737 | 6.0 | 0.602 | 5.0 | 5.0 |
| 2.5 | 1.241 | 6.0 | 1.006 | 6.0 | 6.0 |
| 4 | 2.002 | 8.0 | 1.619 | 6.0 | 8.0 |

| cmos_div2 scale | Current at 1 GHz, typical (mA) | fmax, typical (GHz) | Current at 1 GHz, slow (mA) | fmax, slow (GHz) |
|---|---|---|---|---|
| 1 (cell) | 0.123 | 3.0 | 0.114 | 2.0 |
| 2 | 0.214 | 3.0 | 0.200 | 2.0 |

The static CMOS divider draws a current in proportion to its input frequency (0.062 mA at 500 MHz and 0.123 mA at 1 GHz, typical), while the CML divider draws a fixed current. Above about 0.5 mA the CML curve flattens.

## Tail current

The divider row of the specification asks for 1.5 GHz at the slow corner once the divider is extracted. The smallest divider that meets 1.5 GHz at slow as a schematic is scale 0.4 (0.145 mA, 1.75 GHz), which leaves little room for the layout's parasitics. As in the reference, where the tail was set near twice the minimum, cml_div2 is sized at scale 1. Each latch tail then carries 0.20 mA at typical and 0.16 mA at slow, the whole cell with its bias draws 0.45 to 0.49 mA at typical, and it divides up to 4.0 GHz at slow and slow_cold, 2.7 times the 1.5 GHz that is required. The swing comes from the replica bias and not from the tail choice, so it stays between 0.58 and 0.75 V per side at every corner. The drawn divider was later doubled to scale 2 (0.4 mA a latch at typical), not for its own speed but to shorten the serialiser's launch at slow once its drawn wiring was in (`doc/layout.md`).

## CMOS-CML boundary

Static CMOS serves every divider at 500 MHz and below with a margin of four or more (fmax 2.0 GHz at slow against the 500 MHz of ck500). At 1 GHz the toggle test alone does not rule static CMOS out: cmos_div2 still divides 2.0 GHz at slow, twice the 1 GHz that the first divider sees, and fails at 2.5 GHz. It is ruled out by the divider row. Held to the same factor of two over 1.5 GHz that sets the CML current, a static divider would have to reach 3 GHz at slow, and doubling every width of cmos_div2 leaves it at 2.0 GHz, because its own gate delays and not its load set the limit. The first divide-by-two therefore stays CML, at about four times the current that a static divider would draw at 1 GHz. Its I and Q outputs also come 500 ps apart from the two edges of ck1g, which a single static divider does not give.

The CMOS curve was made with the first cmos_div2 of 32 transistors. The present cell has 24 and a faster
output stage; a short run of its own deck at slow and slow_cold divides 1.5 GHz and fails at 2 GHz, so its
margin at 500 MHz is three rather than four. Rerun `make divider-study` to renew the curve.

## Divider bench

The divider row is taken by `benches/divider.py` on the netlist of `benches/divider.sp`, which drives cml_div2
on ck1g ahead of the clock buffer, beside the buffer's spine with its data mux and 15 mux clock inputs, and loads
the divider and the reset with the real cml2cmos converters. It sweeps 1.0, 1.5, 2.0, 2.5, 3.0, 3.5 and 4.0 GHz,
one run each, and stops at the first frequency whose I or Q output misses. A frequency counts only when, over
the 15 counted input periods (after six of settling), every rising crossing of I, Q and the converters' ck500 I
and Q lies within 5% of an output period of a grid of two input periods laid from the first, every period lies
within 5% of two input periods, and every period swings at least its least amount, so a divider out of lock
fails (`doc/failures/divider-lock-and-converters.md`). The study above used the former
crossing count and ideal converter loads, so its curves are not comparable with the bench's figure, which
`signoff run signoff/cml_core.toml` gives at every corner on the extracted cells (README and datasheet).
