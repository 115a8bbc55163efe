# Pad edge spread from the tap ladder's passives

With the hand-over fixed, the tap ladders of rppd sections into 10 fF MIM capacitors gave pad edges of 119 to 133 ps at fast and 150 to 154 ps at slow_cold. Lengthening every section by 30% moved them to 143 to 157 ps and 184 to 195 ps, which is wider than the 150 to 200 ps window. The kit's rppd sheet resistance runs from 234 to 286 ohm between the bcs and wcs corners and the MIM capacitance moves by 10% either way, so the ladder's time constant alone changes by a factor near 1.5 between fast and slow, and the devices move the same way.

The fix puts half of each tap's capacitance in MOS capacitors, one NMOS to vss and one PMOS to vdd with 1 um by 0.4 um of gate each, beside a 5 fF MIM capacitor. Below vdd/2 the NMOS capacitor holds charge only above its threshold, so the fast corner's lower threshold adds charge where the ladder's own time constant is shortest, and the PMOS makes rising and falling taps alike. With the sections at 0.8, 1.2 and 1.4 kohm the edges are 159 to 174 ps at fast, 166 to 181 ps at typical, 175 to 184 ps at slow and 180 to 189 ps at slow_cold. The runs were benches/tx_predrv.sp through a scratch runner at all four corners, each at its own codes (schematic).
