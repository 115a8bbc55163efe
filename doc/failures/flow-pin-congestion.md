# Flow: global routing congested at the pins

The first run of `flow/run.sh` (commit 45f0fb2, 40% utilisation, pins on the top and bottom edges only) stopped
in global routing with five overflows (GRT-0116). All five lay in 7 um cells along the bottom edge near x = 590
um, where the pin placer had put the `tx_data` and `tx_beats` pins next to the transmit gearbox and the PRBS
generators, each cell asking 22 Metal3 tracks of 21.

The pin placer packs pins as close to their cells as it can. Giving it a least spacing of four tracks
(`-min_distance 4 -min_distance_in_tracks` in `PLACE_PINS_ARGS`) spread the 484 pins along both edges, and the
next run routed globally with no overflow.
