# tx_pad_edge, attempt 2

The attempt replaced every rppd section of both tap ladders with a transmission gate (NMOS with its gate at vdd
beside a PMOS with its gate at vss, 1 um and 2 um wide for the first section, narrower for the later ones), and
kept the MIM and MOS capacitors. A ladder of device resistors would follow the devices only, and the MOS
capacitors on the taps would then work against the gates' own resistance instead of against the rppd.

| Case | Codes pu, pd | pad_edge_min_ps | pad_edge_max_ps |
|---|---|---|---|
| fast_wcs | 32, 38 | 284.2 | 305.0 |
| slow_bcs | 82, 62 | not measured | not measured |

The runs were `benches/tx_predrv.sp` through a scratch runner with the kit header of each case (schematic). The
gates were far more resistive than the rppd sections at these sizes, so the edge was 100 ps too slow with fast
devices, and with slow devices the isolated bits no longer reached 80% of the swing, so the deck's measures
failed. The gates would have to be several times wider, which adds their own capacitance to every tap, and the
attempt was not carried on.
