# cml_mux2 layout: pad areas, resistor pitches and a supply short

The first drawing of the mux failed DRC on three rules. The inner pads of a via stack from `kit.via` are 0.29 um squares, 0.084 um², under the 0.144 um² minimum area of Metal2 to Metal4 (M2.d to M4.d), wherever no wire runs on to them. The layout script now stretches each inner pad to 0.29 by 0.5 um, in the direction that has room. The 0.5 um rppd segments of the bias divider at 1.2 um pitch left 0.30 um between their EXTBlock shapes (EXTB.b, 0.31 um), and the 1 um load bars at 1.8 um pitch left 0.40 um of SalBlock between them (Sal.b, 0.42 um). The pitches are now 1.35 and 1.85 um.

When the bias block moved into a band under the stages, LVS found vdd shorted to vss. The via arrays that join the Metal1 and Metal3 halves of the vss straps through the band carry Metal2 pads, and one of them lay across the band's Metal2 vdd line. The strap vias now sit between the Metal2 lines that cross the straps.

Runs: `python3 layout/cml_mux2.py build/gds/cml_mux2.gds` and then `signoff run CONFIG --only drc,lvs -v` with a configuration that lists the cell's layout.
