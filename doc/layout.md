# Drawn CML core

The CML clock buffer, the CML divide-by-two and the CML final mux are drawn, extracted and simulated in the lane as
extracted netlists. Each is drawn by one gdstk script in `layout/` from the kit's own device layouts (the SG13_dev
PCells, read in by `layout/kit.py`), with contacts, wires and labelled pins by coordinates. `make layout` writes
`build/gds/CELL.gds`, and `python3 layout/plot.py` draws the plot below from those files.

![Drawn CML core](layout.png)

| Cell | Size | Area | Where it sits |
|---|---|---|---|
| cml_clkbuf | 96.0 x 45.5 um | 4368 um² | clock slice, beside the clock pad, one for I and one for Q |
| cml_div2 | 70.0 x 44.2 um | 3091 um² | clock slice, beside the Q buffer |
| cml_mux2 | 50.0 x 47.4 um | 2370 um² | every transmit slice, and the clock wire's slice |

`signoff/cml_core.toml` signs the three cells off as an analog block: zero DRC errors in the kit's deck, an LVS
match, extraction, and the divider row on the extracted netlists at the lane's four corners. `signoff/lane.toml`
gives the three cells the same layouts, so the lane, the transmit blocks and its own divider bench simulate the
extracted netlists at every corner, and the tables below compare them with the schematics.

## Design rules

Two families of the kit's rules are checked only in part by its KLayout deck, which signoff runs. The deck
measures the space beside a wide line between a metal and its own wide part, and on these drawings that found
none of the 15 places where a wide line came too near another. It holds LU.b as met for an N+ Activ shape that
reaches the 20 um zone of a tie anywhere. `layout/rules.py` checks every pair of edges and every part of N+ Activ
against the rules below, and `tests/test_layout_rules.py` draws each cell and runs it in `make test`. After `make
layout` you can run it on its own with `python3 layout/rules.py build/gds/*.gds`.

| Rule | Layer | Limit | Where it applies |
|---|---|---|---|
| M1.e | Metal1 | space at least 0.22 um | beside a line over 0.3 um wide, over a parallel run of more than 1.0 um |
| M2.e to M5.e | Metal2 to Metal5 | space at least 0.24 um | beside a line over 0.39 um wide, over a parallel run of more than 1.0 um |
| M1.f to M5.f | Metal1 to Metal5 | space at least 0.6 um | beside a line over 10 um wide, over a parallel run of more than 10 um |
| LU.b | N+ Activ outside NWell | at most 20 um to a substrate tie | every part of it |

The three cells have no misses. In the clock buffer the source bands and drain plates of the input pair and of
xmrs are 0.24 um apart. A row of ten substrate ties on a Metal1 line between the tail row and the pair row keeps
the middle of the pair row, which is over 20 um from the spurs and the vss rail, within 6 um of a tie. In the mux
the Metal3 plates of the replica branch are 0.24 um apart. The part of N+ Activ farthest from a tie is 10.6 um
from one in the clock buffer, 9.3 um in the divider and 7.7 um in the mux.

## Floorplan

Pads sit in one column at 100 um pitch, and each slice is 100 um by 300 um. The two clock buffers sit beside the
clock pad and start the clock spine, which runs 0.85 mm each way on TopMetal1 over the transmit slices. The
buffer's outputs are two TopMetal1 strips, 5 um wide, across the cell's whole height, so the spine leaves from
both ends. In each transmit slice the mux's clock inputs are two TopMetal1 strips, 2 um wide, across its height,
which are the pieces of the spine that pass over the slice. The divider sits beside the Q buffer and takes its
clock on Metal3 at its west edge.

Wires outside the drawn cells stay as estimated loads in the decks, at 0.2 fF/um:

| Wire | Length | Load |
|---|---|---|
| clock spine, each phase | 0.85 mm each way | 340 fF a side |
| clock spine, between its two strips | 1.7 mm less the 16 muxes' strips | 71 fF |
| mux output to its converter | 20 um | 4 fF a side |
| divider output to its converter | 25 um | 5 fF a side |

The spine's own capacitance comes from its drawn cross-section, two TopMetal1 strips 2 um wide and 2 um apart as in
the mux, with nothing else under or beside them. Two figures were made. The first is Magic's extraction with the
kit's nominal capacitance rules, run as `signoff extract` runs it, on a throwaway cell of two such strips 100 um
long (kept out of the project's configurations). The second is a two-dimensional finite-difference field solution
of the same cross-section on a 50 nm grid, with the thicknesses and permittivities of the kit's typical
interconnect stack (TopMetal1 2.0 um thick, its bottom 6.83 um above the silicon under field oxide, oxide of
permittivity 4.1 around it). The two agree within 7%.

| Spine, per strip | Magic, per um | Field solution, per um | Magic, 1.7 mm | Field solution, 1.7 mm |
|---|---|---|---|---|
| ckp to ckn | 0.069 fF | 0.074 fF | 117.3 fF | 125.8 fF |
| to ground | 0.055 fF | 0.055 fF | 93.5 fF | 93.5 fF |

When ckp and ckn swing against each other, a strip sees its ground capacitance plus twice the coupling, 0.194 fF/um
or 330 fF for the spine's 1.7 mm (Magic), against the deck's 340 fF to ground. The kit's high-capacitance rule
variant raises the coupling by 9%. In the former drawing the buffer's own strips, 5 um wide and 4.2 um apart over 43.5 um,
extracted at 0.036 fF/um from outp to outn and 0.080 fF/um to ground (the field solution gives 0.047 and 0.078).
They now sit 8.2 um apart over 45.5 um. The mux's 5.1 fF
from ckp to ckn over its 47 um height (0.109 fF/um) is more than its strips alone, because it also holds the clock
drops on Metal5 and the clock pair's gates.

The decks keep the estimated 340 fF to ground a side over the whole 1.7 mm, which also stands for the wiring
that crosses under the spine. Between the two strips of each spine they add 71 fF (`cc_spine_*`), the extracted
coupling raised by the high-capacitance rules' 9% (0.075 fF/um) over the 1.7 mm less the 16 muxes' 47.4 um of
strip, which the mux's own extracted wiring holds. The fifteen mux clock loads beside the one simulated mux are
`cml_ckload` replicas with the drawn mux's clock wiring, taken from its extraction (`signoff extract
signoff/cml_core.toml cml_mux2`, drawing of commit 7f0a416) and multiplied with the replica:

| Replica capacitor | Per mux |
|---|---|
| ckp to vss | 9.58 fF |
| ckn to vss | 12.90 fF |
| ckp to ckn | 5.13 fF |

The lane, the handoff deck and the clock buffer's and the divider's unit decks load each spine this way. The
divider bench loads it with fifteen extracted muxes in one instance, which carry the same wiring. Every deck puts
16 mux clock inputs on each spine.

## Ports

| Cell | Port | Metal | Edge |
|---|---|---|---|
| cml_clkbuf | inp, inn | Metal3 | east |
| cml_clkbuf | outp, outn | TopMetal1, 5 um strips | full height |
| cml_div2 | ckp, ckn | Metal3 | west |
| cml_div2 | rst | Metal2 | west |
| cml_div2 | i_p, i_n, q_p, q_n | Metal2 | east |
| cml_mux2 | d0, d1 | Metal2 | west |
| cml_mux2 | ckp, ckn | TopMetal1, 2 um strips | full height, east |
| cml_mux2 | outp, outn | Metal2 | east |
| cml_div2, cml_mux2 | vdd, vss | Metal3 over Metal1 rails | top and bottom |
| cml_clkbuf | vdd, vss | Metal3, rails on Metal1 to Metal5 | top and bottom |

## Matching

Every device of a differential pair is split into units placed A B B A, with a dummy unit at each end of the row
whose gate, source and drain are on vss. Load resistors are rppd bars side by side, with a dummy bar at each end
that has both heads on vdd. Each bias replica sits in the row of the tails that it copies. Long rppd bars are
folded into straight segments joined by Metal1 at their heads. Each segment adds the kit's head resistance at both
ends, which raises a bar by at most 1.7%.

| Cell | Devices | Scheme |
|---|---|---|
| cml_clkbuf | input pair, 180 um each | 6 units of 30 um a side, each of eight 3.75 um fingers, A B B A A B B A A B B A, dummies at both ends |
| cml_clkbuf | tail, 480 um, and its 40 um replica | one row of twelve 40 um units, replica at one end, dummies |
| cml_clkbuf | replica's xmrs, 15 um | one unit of eight 1.875 um fingers |
| cml_clkbuf | loads, 73 ohm, 12 um bars | dummy, xrp, xrn, dummy |
| cml_div2 | sense, hold and clock pairs, 12 um | 6 um units of two fingers, A B B A, dummies |
| cml_div2 | force device and its partner, 24 um | 12 um units of four fingers, A B B A, dummies |
| cml_div2 | tail, 10.4 um | eight 1.3 um fingers in four units, each a copy of the replica's two-finger unit |
| cml_div2 | loads, 6.5 um bars | dummy, xrp, xrn, dummy |
| cml_mux2 | every pair of the latches and the selector, 8 um | 4 um units, A B B A, dummies |
| cml_mux2 | three tails, 16 um | one row, the replica's tail beside them |
| cml_mux2 | loads | dummy, xrp, xrn, dummy, for each stage |

The divider's two latches are one drawing placed twice. The four output wires run on Metal5, 3 um apart, and each
has one output trunk and one input trunk up to its wire, so I and Q carry the same metal (51.4 fF and 51.1 fF in
all). The mux keeps the two halves of each differential link 1.8 to 2.6 um apart, which cut the extracted clock to
output delay from 69.1 ps to 61.9 ps at typical against the first, tighter drawing.

## Extracted wiring

Wiring capacitance of the critical nets, from `signoff extract signoff/cml_core.toml CELL` (build/extracted/
CELL.spice, capacitance only). Total is to every other net, including the complement.

| Cell | Net | Total | To its complement |
|---|---|---|---|
| cml_clkbuf | outp / outn | 83.5 / 71.9 fF | 10.6 fF |
| cml_clkbuf | inp / inn | 33.0 / 36.7 fF | 7.5 fF |
| cml_clkbuf | tail | 202.7 fF | |
| cml_clkbuf | bias | 77.0 fF | |
| cml_div2 | i_p / i_n | 26.4 / 25.6 fF | 6.0 fF |
| cml_div2 | q_p / q_n | 25.4 / 26.2 fF | 5.9 fF |
| cml_div2 | ckp / ckn | 10.7 / 10.8 fF | 3.2 fF |
| cml_div2 | master tail | 24.0 fF | |
| cml_mux2 | ckp / ckn | 14.7 / 18.0 fF | 5.1 fF |
| cml_mux2 | outp / outn | 13.1 / 11.4 fF | 1.7 fF |
| cml_mux2 | latch 0 out, l0p / l0n | 17.5 / 15.4 fF | 3.1 fF |
| cml_mux2 | d0 / d1 | 9.3 / 12.2 fF | |

Total wiring capacitance: 484 fF in cml_clkbuf, 255 fF in cml_div2 and 259 fF in cml_mux2. The clock buffer's
figures come from its drawing of commit 041bb8b, the others from the drawings of commit 7f0a416, all summed from
the extracted netlists of `signoff extract`.

## Current density

Every wire and cut that carries a branch current is compared with the kit's limits on average current (SG13G2
Process Specification, section 2.15 Maximum Current Densities), which hold for 11 years at 105 C:

| Layer | Limit |
|---|---|
| Metal1 | 0.36 mA for widths of 0.16 to 0.36 um, 1 mA/um above |
| Metal2 to Metal5 | 0.6 mA for widths of 0.2 to 0.3 um, 2 mA/um above |
| TopMetal1 | 15 mA/um |
| contact, Via1 to Via4, TopVia1 | 0.3, 0.4 and 1.4 mA a cut |
| rppd | 1.2 mA/um of width |

The slow corner runs at 125 C, where each limit is taken at half its value. The factor is an estimate from Black's
law, with a current exponent of 2 and an activation energy of 0.9 eV for the aluminium lines and their tungsten
cuts, and it is applied to the rppd limit as well. The current of a CML branch flows one way only, so its average
is held to the limit, and its peak is given for reference. A contact bar, such as an rppd head's, counts as one
contact for each 0.16 um of its length.

The currents are those of the fast corner, which draws the most (the clock buffer's tail takes 10.82 mA there,
and the whole cell 11.75 mA against 8.57 mA at slow), held against the limits at 125 C. The tables below come from
one run of `python3 design/em_currents.py --corner fast` after `signoff extract signoff/cml_core.toml`, on the
working tree of commit 041bb8b with the three drawings described here (extracted). The script runs each cell's
unit deck on the extracted netlists of the three cells with a 0 V source at each finger and bar, and averages each
branch over the steady state (5 to 10 ns in the clock buffer's deck, 10 to 20 ns in the divider's, 9 to 25 ns in
the mux's). It then prints a row for each wire or cut that it lists, from the branch that the row names and the
row's share of it, with the limits and the margin at 125 C. The mux's and the divider's tails are set by their own
replicas. The share of one stripe or cut follows from the drawing: the fingers of a device share its current
evenly, a stripe carries the fingers on both sides of it, cuts along a strap share its current evenly, and where
cuts run all along a stripe, Metal1 carries only the current of the contacts beyond the last cut. A rail on
several layers shares its current among them by their sheet conductance (Metal1 0.110 ohm/sq, Metal2 to Metal5
0.088 ohm/sq, the kit's nominal values), and its limit is the current at which its first layer reaches its own.

Every row of the three cells holds at 125 C. The lowest margins are:

| Cell | Lowest margin at 125 C | Where |
|---|---|---|
| cml_clkbuf | 1.11 | xmrs's top source cut (the rails 1.28) |
| cml_mux2 | 1.06 | the vss and vdd rails, Metal1's share of them taken out at one end |
| cml_div2 | 1.24 | the sense and hold tracks and trunks |

### Clock buffer

The tail, the input pair and the loads are sized to twelve times the replica, and the cell draws the current of
the fast corner through these stripes, cuts and rails:

- The input pair's twelve units have eight fingers of 3.75 um. Their sources leave through a Metal2 band over the
  lower 1.5 um of the stripes, with four Via1 cuts a stripe, and their drains through a Metal2 plate over the
  upper 2 um, with five cuts a stripe.
- Each unit's drain riser reaches its bus through 3 x 3 cuts of Via2 and of Via3. The Metal4 drain buses are
  3.4 um wide and 0.9 um apart. Each bus reaches its TopMetal1 strip through 44 Via4 and 10 TopVia1 cuts, and
  each 12 um load head through two rows of 22 cuts on Via1 to Via4 and 10 TopVia1 cuts.
- Every source and drain stripe of the tail and its replica has a 0.6 um Metal2 strip over it, with Via1 cuts at
  the minimum pitch along its length.
- The replica's xmrs has eight fingers of 1.875 um with a band and a plate as in the input pair. Its rtail line on
  Metal3 is 1.2 um wide, rtail changes metal through 12 and 16 cuts, and rep through 8.
- The vss and vdd rails are 5 um wide on each of Metal1 to Metal5, joined by rows of cuts along their length.
  Their current divides among the layers by sheet conductance, so Metal1 takes 16.7% of it. On Metal1 to Metal3
  alone, 4 um wide as first drawn, Metal1 took 28.6%, which is over its limit at 125 C at this cell's current.

| Wire or cut | Drawn | Average / peak, mA | Limit at 105 C, mA | Limit at 125 C, mA | Margin at 125 C |
|---|---|---|---|---|---|
| input pair drain stripe, Metal1 below its lowest cut | 0.26 um, 3.75 um finger | 0.113 / 0.275 | 0.36 | 0.18 | 1.59 |
| input pair drain Via1, lowest of 5 a stripe | 5 cuts | 0.131 / 0.317 | 0.40 | 0.20 | 1.53 |
| input pair source stripe, Metal1 above its top cut | 0.26 um | 0.138 / 0.336 | 0.36 | 0.18 | 1.30 |
| input pair source Via1, top of 4 a stripe | 4 cuts | 0.156 / 0.379 | 0.40 | 0.20 | 1.28 |
| input pair unit drain riser, Via2 and Via3 | 3 x 3 cuts | 0.100 / 0.244 | 0.40 | 0.20 | 1.99 |
| input pair source band, Metal2, beside the tail plate | 2.42 um | 1.354 / 3.291 | 4.84 | 2.42 | 1.79 |
| drain bus, Metal4, worst half | 3.4 um | 2.707 / 6.583 | 6.80 | 3.40 | 1.26 |
| bus to strip, Via4 | 11 x 4 cuts | 0.123 / 0.299 | 0.40 | 0.20 | 1.63 |
| bus to strip, TopVia1 | 5 x 2 cuts | 0.541 / 1.317 | 1.40 | 0.70 | 1.29 |
| output strip, TopMetal1 | 5 um | 5.415 / 10.427 | 75.00 | 37.50 | 6.93 |
| load head to strip, Via1 to Via4 | 22 x 2 cuts each | 0.123 / 0.237 | 0.40 | 0.20 | 1.63 |
| load head to strip, TopVia1 | 5 x 2 cuts | 0.541 / 1.043 | 1.40 | 0.70 | 1.29 |
| load head contact bar | 11.86 um, 74 cuts' width | 0.073 / 0.141 | 0.30 | 0.15 | 2.05 |
| load, rppd | 12 um | 5.415 / 10.427 | 14.40 | 7.20 | 1.33 |
| tail drain and source strips, Metal2 | 0.6 um | 0.451 / 0.478 | 1.20 | 0.60 | 1.33 |
| tail stripe, Metal1 beyond the last cut | 0.26 um, 10 um finger | 0.065 / 0.069 | 0.36 | 0.18 | 2.77 |
| tail Via1, lowest of 22 a stripe | 22 cuts | 0.065 / 0.069 | 0.40 | 0.20 | 3.08 |
| replica rtail line, Metal3 | 1.2 um | 0.892 / 0.913 | 2.40 | 1.20 | 1.34 |
| replica rtail, Via2 | 6 x 2 and 8 x 2 cuts | 0.074 / 0.076 | 0.40 | 0.20 | 2.69 |
| xmrs stripe, Metal1 beyond its cuts | 0.26 um, 1.875 um finger | 0.145 / 0.149 | 0.36 | 0.18 | 1.24 |
| xmrs Via1, top source cut | 2 cuts a stripe | 0.180 / 0.184 | 0.40 | 0.20 | 1.11 |
| rep link, Metal2 | 1.4 um | 0.892 / 0.913 | 2.80 | 1.40 | 1.57 |
| rep head, Via1 | 4 x 2 cuts | 0.112 / 0.114 | 0.40 | 0.20 | 1.79 |
| replica load, rppd | 2 um | 0.892 / 0.913 | 2.40 | 1.20 | 1.34 |
| vss and vdd rails, Metal1 to Metal5, from one end | 5 um each | 11.715 / 12.402 | 30.00 | 15.00 | 1.28 |

The rail row holds the whole cell current taken out at one end of the rail. The drawing passes the kit's DRC with
no errors and matches its schematic in LVS (`signoff run signoff/cml_core.toml --only drc,lvs` on the working
tree of commit 041bb8b).

### Mux

In the first drawing each tail reached its clock pair through one Via2 and one Via3 cut at each change of metal
and a 0.29 um Metal3 line and Metal4 track, 0.534 mA at fast, over the limit of a cut at 105 C already. The
replica carried the same current through single cuts, and each load head reached its track through one cut,
0.365 mA. The drawing now feeds every stripe that carries a tail along its length and gives every joint several
cuts:

- Every stripe of the tails has a 0.6 um Metal2 strip over it with Via1 cuts at the minimum pitch along its
  length. The sources reach the vss bus through a Metal2 plate and at least 24 Via1 and 24 Via2 cuts, and the
  drains reach the clock pair's sources through a Metal3 plate with 9 Via2 cuts along the tail's drain strap and
  10 along the pair's source strap. The Metal4 tail track is gone.
- The replica's switch and sense device have 0.29 um Metal2 strips on every stripe, with Via1 cuts, and Via2 cuts
  too on the drain strips, under Metal3 plates that join the tail, the two devices and the load head (2 x 2 cuts a
  level). Their gates are tied to vdd left of the devices, where the vdd line on Metal4 now runs.
- A row's joined sources and B drains change metal through two cuts, and each Metal3 line meets its track through
  two Via3 cuts.
- The op and on tracks are 0.5 um wide. Each load head reaches its track on a Metal2 or Metal3 band 1.11 um tall,
  through 2 x 2 cuts at the head and three at the track. The five tracks of a column now sit 0.3, 0.945, 1.59,
  2.14 and 2.785 um from its left edge, so that the wide tracks keep 0.25 um from their neighbours.

The outline, the ports and the three columns are unchanged, and the three stages are drawn alike. The total wiring
capacitance rises from 237.5 fF to 259.1 fF. The outputs take 13.1 / 11.4 fF (12.2 / 10.4 fF before) with 1.7 fF
between them, latch 0's outputs 17.5 / 15.4 fF (16.3 / 13.8 fF), and ckp / ckn 14.7 / 18.0 fF (14.8 / 18.1 fF).

| Wire or cut | Drawn | Average / peak, mA | Limit at 105 C, mA | Limit at 125 C, mA | Margin at 125 C |
|---|---|---|---|---|---|
| tail and replica stripe, Metal1 beyond its last cut | 0.26 um, 4 um finger | 0.066 / 0.067 | 0.36 | 0.18 | 2.74 |
| tail and replica Via1, end cut of 8 a stripe | 8 cuts | 0.079 / 0.081 | 0.40 | 0.20 | 2.52 |
| tail strips, Metal2 | 0.6 um | 0.267 / 0.271 | 1.20 | 0.60 | 2.25 |
| tail sources to the vss bus, Via1 and Via2 | at least 24 cuts each | 0.022 / 0.023 | 0.40 | 0.20 | 8.99 |
| tail to the clock pair, Via2 along the drain strap | 9 cuts | 0.059 / 0.060 | 0.40 | 0.20 | 3.37 |
| tail to the clock pair, Metal3 plate | 3.78 um | 0.534 / 0.542 | 7.56 | 3.78 | 7.08 |
| clock pair unit, drain stripe | 0.26 um, 1 cut | 0.134 / 0.289 | 0.36 | 0.18 | 1.34 |
| clock pair unit, drain Via1 | 1 cut | 0.134 / 0.289 | 0.40 | 0.20 | 1.49 |
| clock pair's drains and a pair's sources, Via2 and Via3 at each change | 2 cuts | 0.134 / 0.289 | 0.40 | 0.20 | 1.49 |
| the same, Metal3 line and Metal4 track | 0.29 um | 0.269 / 0.578 | 0.60 | 0.30 | 1.12 |
| input or hold device, B drains' Via2 and each Via3 to op or on | 2 cuts | 0.093 / 0.272 | 0.40 | 0.20 | 2.16 |
| load head to its band, Via1 to Via3 | 2 x 2 cuts | 0.091 / 0.141 | 0.40 | 0.20 | 2.19 |
| band to the op or on track, Via2 and Via3 | 3 cuts | 0.122 / 0.188 | 0.40 | 0.20 | 1.64 |
| band, Metal2 or Metal3 | 1.11 um | 0.365 / 0.565 | 2.22 | 1.11 | 3.04 |
| op and on tracks, Metal4 | 0.5 um | 0.365 / 0.565 | 1.00 | 0.50 | 1.37 |
| load, rppd | 1 um | 0.365 / 0.565 | 1.20 | 0.60 | 1.64 |
| replica switch and sense device, drain stripe, Metal1 beyond its last cut | 0.26 um, 4 um finger | 0.131 / 0.133 | 0.36 | 0.18 | 1.37 |
| replica switch and sense device, source strip, Metal2 | 0.29 um | 0.267 / 0.270 | 0.60 | 0.30 | 1.12 |
| replica switch and sense device, Via2 on the source strap | 3 cuts | 0.178 / 0.180 | 0.40 | 0.20 | 1.12 |
| replica drain strips, Via1 and Via2, end cut of 8 | 8 cuts | 0.159 / 0.160 | 0.40 | 0.20 | 1.26 |
| replica head, Via1 to Via2 | 2 x 2 cuts | 0.133 / 0.135 | 0.40 | 0.20 | 1.50 |
| replica joints, Metal3 plates | 1.28 um | 0.534 / 0.539 | 2.56 | 1.28 | 2.40 |
| replica load, rppd | 1 um | 0.534 / 0.539 | 1.20 | 0.60 | 1.12 |
| vss and vdd rails, Metal1 and Metal3, from one end | 2 um each | 2.131 / 2.223 | 4.50 | 2.25 | 1.06 |

The rail row takes the three tails' current out at one end of the rails. Metal1 carries 44% of it by sheet
conductance, which leaves the row the cell's lowest margin.

### Divider

The divider's tail trunk and its tracks were 0.3 um wide and met at one Via3 cut on each track, 0.475 mA at fast,
and its sense, hold and output trunks and its load heads took 0.24 mA through one cut. The tail's Metal3 tracks are
now 0.6 um wide and its Metal4 trunk 0.7 um, with three Via3 cuts at each track. The sense, hold and output trunks
meet each track through two Via3 cuts, and each load head rises to Metal3 through two cuts a level. The latch is
still one drawing placed twice, so I and Q carry the same metal (i_p / i_n 26.4 / 25.6 fF, q_p / q_n 25.4 / 26.2
fF, and 5.9 fF between each pair). The outline and ports are unchanged, and the wiring capacitance rises from
252.9 fF to 255.2 fF.

| Wire or cut | Drawn | Average / peak, mA | Limit at 105 C, mA | Limit at 125 C, mA | Margin at 125 C |
|---|---|---|---|---|---|
| tail unit, drain stripe | 0.26 um, 1 cut | 0.119 / 0.121 | 0.36 | 0.18 | 1.52 |
| tail unit, drain Via1 and riser Via2 | 1 cut | 0.119 / 0.121 | 0.40 | 0.20 | 1.68 |
| tail tracks, Metal3 | 0.6 um | 0.475 / 0.485 | 1.20 | 0.60 | 1.26 |
| tail trunk, Metal4 | 0.7 um | 0.475 / 0.485 | 1.40 | 0.70 | 1.47 |
| tail trunk, Via3 at each track | 3 cuts | 0.158 / 0.162 | 0.40 | 0.20 | 1.26 |
| clock pair unit, drain stripe | 0.26 um, 1 cut | 0.121 / 0.320 | 0.36 | 0.18 | 1.49 |
| clock pair unit, drain Via1 and riser Via2 | 1 cut | 0.121 / 0.320 | 0.40 | 0.20 | 1.66 |
| sense and hold trunks, Via3 at each track | 2 cuts | 0.121 / 0.320 | 0.40 | 0.20 | 1.66 |
| sense and hold tracks and trunks | 0.3 um | 0.242 / 0.639 | 0.60 | 0.30 | 1.24 |
| load head to Metal3, a level, and the output trunk's Via3 | 2 cuts | 0.119 / 0.232 | 0.40 | 0.20 | 1.68 |
| output trunks, Metal4 | 0.3 um | 0.238 / 0.465 | 0.60 | 0.30 | 1.26 |
| load, rppd | 1 um | 0.238 / 0.465 | 1.20 | 0.60 | 2.52 |
| vss and vdd rails, Metal1 and Metal3, from one end | 2 um each | 1.070 / 1.088 | 4.50 | 2.25 | 2.10 |

### Performance of the mux and the divider

Both drawings pass the kit's DRC with no errors and match their schematics in LVS (`signoff run
signoff/cml_core.toml --only drc,lvs,pex`). Their performance is kept, in `signoff sim` on copies of the working
tree as of commit a4b233c before and after the change (extracted):

| Figure | Corner | Run | Before | After |
|---|---|---|---|---|
| fmax_ghz (at least 1.5) | slow | divider | 2.5 | 2.5 |
| swing_mv | slow | divider | 619.70 | 619.62 |
| iq_spacing_ps | slow | divider | 501.01 | 501.00 |
| fmax_ghz (at least 1.5) | typical | divider | 3.0 | 3.0 |
| swing_mv | typical | divider | 672.53 | 672.47 |
| iq_spacing_ps | typical | divider | 501.09 | 501.07 |
| handoff_setup_ps (at least 150) | slow | txblocks | 281.2 | 280.2 |
| handoff_hold_ps (at least 150) | slow | txblocks | 658.5 | 659.5 |
| mux_latch_swing_mv (at least 550) | slow | txblocks | 563.1 | 563.3 |
| cml_mux2_swing_v | slow | txblocks | 0.623 | 0.622 |
| cml_mux2_ck_to_out_ps | slow | txblocks | 69.95 | 71.49 |
| cml_mux2_supply_ua | slow | txblocks | 1577.4 | 1577.2 |
| clkbuf_swing_mv (at least 550) | slow | txblocks | 582.2 | 582.2 |
| cml_clkbuf_delay_ps | slow | txblocks | 103.8 | 103.8 |
| cml_clkbuf_duty_pct | slow | txblocks | 50.01 | 50.01 |
| cml_div2_swing_mv | slow | txblocks | 621.2 | 621.2 |
| cml_div2_iq_spacing_ps | slow | txblocks | 501.01 | 501.01 |

The divider rows are `signoff sim signoff/cml_core.toml divider --corner slow` and `--corner typical`, and the
txblocks rows `signoff sim signoff/lane.toml txblocks --corner slow`, which simulates the three drawn cells
extracted and the other cells as schematics. The mux's clock to output delay grows by 1.5 ps with the 21.6 fF of
wiring that the wider tracks, bands and plates add. The comparisons with the schematics below predate this change.

### IR drop

The drop along the clock buffer's tail paths (10.8 mA at fast), estimated by hand with the kit's nominal sheet
resistances (Metal1 0.110 ohm/sq, Metal2 to Metal5 0.088 ohm/sq, TopMetal1 0.018 ohm/sq) and cut resistances
(9 ohm a Via1 to Via4 cut, 2.2 ohm a TopVia1 cut), at the fast corner's currents, with one side carrying the
whole tail, on the drawing of commit 041bb8b:

| Path | Resistance | Drop |
|---|---|---|
| vss rail, Metal1 to Metal5 5 um wide, from the tail's centre to the cell's far end | 0.23 ohm | 2.5 mV |
| vss rail, taken out at both ends | 0.08 ohm | 0.9 mV |
| tail source strips and band | | 0.3 mV |
| tail drain strips and plate to the input pair's sources | | 0.4 mV |
| load head to the TopMetal1 strip (44 cuts on each of Via1 to Via4, 10 TopVia1) | 1.04 ohm | 11.2 mV |
| TopMetal1 strip, load to bus | 0.03 ohm | 0.3 mV |
| strip to the drain bus (10 TopVia1, 44 Via4) | 0.43 ohm | 4.6 mV |
| drain bus on Metal4 to the farthest unit | 0.81 ohm | 2.2 mV |
| unit riser, 9 Via2 and 9 Via3 cuts, and its plate | 2.0 ohm | 3.6 mV |

Between the load and the input pair's drains the drop is about 22 mV, and it takes that much from the pair's
drain voltage. The 1.04 ohm from the load head to the strip adds 1.4% to the 73 ohm load, which the
capacitance-only extraction leaves out, so the swing at the strip is up to 1.4% above the simulated one. The
supply rails lose 1 to 3 mV each way. At the kit's high-resistance values (Metal1 0.135 ohm/sq, Metal2 to Metal5
0.103 ohm/sq, 20 ohm a Via1 to Via4 cut) the drops that are set by cuts double.

## Clock buffer on the loaded spine

Each spine now carries its whole coupling and the drawn mux's clock wiring (see the floorplan above), and the
clock buffer is sized to keep its swing there (failure note "cml_clkbuf: swing under margin with the spine
loaded as drawn"). The transmit blocks hold every row at every corner in `signoff sim signoff/lane.toml txblocks
--corner C` on commit 041bb8b (fast on 94b7808, with the same cells and decks), which simulates the three drawn
cells extracted:

| Figure | Limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| clkbuf_swing_mv | at least 550 | 652.9 | 606.6 | 614.9 | 697.2 |
| cml_clkbuf_delay_ps | | 84.7 | 91.5 | 90.0 | 78.8 |
| cml_clkbuf_duty_pct | | 49.99 | 49.99 | 50.00 | 49.99 |
| cml_clkbuf_supply_ma | | 10.01 | 8.57 | 8.60 | 11.75 |
| launch_offset_err_ps | at most 10 | 5.38 | 4.59 | 4.77 | 2.92 |
| handoff_setup_ps | at least 150 | 530.7 | 268.3 | 320.3 | 707.6 |
| handoff_hold_ps | at least 150 | 422.9 | 670.8 | 612.0 | 257.7 |
| handoff_bit_errors | 0 | 0 | 0 | 0 | 0 |
| cml2cmos_dcd_ps | at most 4 | 0.81 | 1.99 | 1.48 | 3.52 |
| mux_latch_swing_mv | at least 550 | 606.6 | 563.3 | 567.8 | 648.1 |

`signoff run signoff/cml_core.toml` on the working tree of commit 94b7808 ends in SIGNOFF PASS, with zero DRC
errors, an LVS match for the three cells and the planted label fault caught. Its divider bench, behind the
redrawn buffer on its loaded spine (extracted), gives:

| Figure | Limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| fmax_ghz | at least 1.5 | 3.0 | 2.5 | 3.0 | 3.5 |
| swing_mv | | 672.9 | 620.2 | 657.1 | 710.5 |
| iq_spacing_ps | | 501.03 | 501.04 | 501.15 | 500.93 |

The CI run on commit 5e671f5, with the former buffer on the lighter spine, gave the same highest frequencies and
631, 582, 592 and 677 mV of clock buffer swing. At slow the buffer's delay falls by 12 ps from 103.8 ps, which moves
about as much of the hand-off's margin from setup to hold. The two buffers draw about 6 mA more at typical, which
adds an estimated 0.23 pJ/bit to the energy of one wire and a sixteenth of the clock path (5.63 pJ/bit in that CI
run). The lane itself was not run on this change.

## Schematic against extracted

### Divider

`signoff run signoff/cml_core.toml` in the CI run on commit c6521ee (extracted, SIGNOFF PASS) against `signoff sim
signoff/cml_core.toml divider --corner C --schematic` on commit b33968f (the same cells and deck). The divider is
driven on ck1g from the 50 ohm source, beside the clock buffer and its 16 mux loads, and loaded by the input stages
of its converters. The sweep stops at 4.0 GHz, so 4.0 means at least 4.0. Swing and I to Q are at 1 GHz in.
This comparison used the former divider deck, which counted output crossings and loaded the divider with
input stages on ideal tails. The divider bench now loads the divider with the real converters and counts a
frequency only when the divider's I and Q and the converters' ck500 I and Q each stay on a grid of two input
periods with a least swing in every period (`doc/failures/divider-lock-and-converters.md`), and its extracted
figures at every corner are in the README.

| Figure | Corner | Schematic | Extracted | Difference |
|---|---|---|---|---|
| fmax_ghz (at least 1.5) | typical | 4.0 | 3.5 | at least -0.5 |
| fmax_ghz | slow | 4.0 | 3.0 | at least -1.0 |
| fmax_ghz | slow_cold | 4.0 | 3.0 | at least -1.0 |
| fmax_ghz | fast | 4.0 | 4.0 | |
| swing_mv, a side | typical | 700.9 | 674.8 | -26.1 |
| swing_mv | slow | 644.8 | 621.7 | -23.1 |
| swing_mv | slow_cold | 680.4 | 658.0 | -22.4 |
| swing_mv | fast | 740.8 | 712.7 | -28.1 |
| iq_spacing_ps | typical | 500.03 | 501.04 | +1.01 |
| iq_spacing_ps | slow | 500.02 | 501.01 | +0.99 |
| iq_spacing_ps | slow_cold | 500.04 | 501.27 | +1.23 |
| iq_spacing_ps | fast | 500.04 | 500.93 | +0.89 |

### Clock buffer and mux in the transmit blocks

The txblocks bench of the CI run on commit c6521ee (extracted) against the CI run on commit fcc9ae6 (schematic,
the same cells). The clock buffer's swing is at the far end of the estimated 340 fF spine, and the mux's at its
latch outputs at 2 Gb/s; both rows ask for at least 550 mV.

| Figure | Corner | Schematic | Extracted | Difference |
|---|---|---|---|---|
| clkbuf_swing_mv | typical | 649.9 | 643.0 | -6.9 |
| clkbuf_swing_mv | slow | 602.1 | 595.4 | -6.7 |
| clkbuf_swing_mv | slow_cold | 609.7 | 602.3 | -7.4 |
| clkbuf_swing_mv | fast | 693.6 | 687.1 | -6.5 |
| mux_latch_swing_mv | typical | 614.2 | 605.1 | -9.1 |
| mux_latch_swing_mv | slow | 570.4 | 563.1 | -7.3 |
| mux_latch_swing_mv | slow_cold | 576.5 | 566.1 | -10.4 |
| mux_latch_swing_mv | fast | 652.1 | 646.9 | -5.2 |

The unit decks of the two cells, each with only that cell extracted (`signoff sim` of a copy of this
configuration, schematic and extracted at each corner):

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| cml_clkbuf_delay_ps, schematic / extracted | 83.8 / 86.2 | 89.8 / 92.6 | 88.2 / 91.1 | 78.8 / 80.9 |
| cml_clkbuf_duty_pct, schematic / extracted | 49.99 / 50.00 | 50.00 / 50.00 | 49.99 / 50.00 | 50.00 / 50.00 |
| cml_mux2_ck_to_out_ps, schematic / extracted | 51.4 / 61.9 | 57.7 / 70.0 | 55.0 / 65.9 | 46.6 / 55.8 |
| cml_mux2_swing_v, schematic / extracted | 0.682 / 0.670 | 0.637 / 0.623 | 0.650 / 0.636 | 0.724 / 0.708 |
| cml_mux2_bit_errors, schematic / extracted | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |

### Lane

The README compares the lane on the extracted core (CI run on commit c6521ee, 131 to 137 PRBS7 bits a corner)
with the same lane on the schematics of the three cells at every corner. Both send every bit right; the eye height
moves by less than 0.4 mV and the slicer clock edge by 0.4 to 4.5 ps. The serialiser's hand-off setup at the
mux's retiming latch is 272 ps at slow with the extracted cells against 150 ps, after the divider was doubled and
taken ahead of the Q buffer (`doc/failures/cml_div2-handoff-delay.md`); the first extracted lane, with the divider
at the study's current, sent 13 and 9 wrong bits at slow and slow_cold.

## Design failures

The notes in `doc/failures/` give the cause and fix of each failure met while drawing and returning the cells to
the lane: `cml_mux2-layout-rules.md`, `cml_mux2-layout-coupling.md`, `cml_div2-output-wiring.md`,
`cml_div2-tail-fingers.md`, `cml_div2-handoff-delay.md`, `cml_div2-handoff-fast-operating-point.md`,
`ser_cmos8to2-handoff-drawn-mux.md`, `deck-wire-loads-one-node-off.md`, `cml_clkbuf-spine-loaded-as-drawn.md`,
and the section on the drawn core in `lane-operating-point-divergence.md`.
