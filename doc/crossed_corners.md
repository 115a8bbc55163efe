# Crossed corners

The four corners of the limits move process, supply, temperature and the passives together. The block benches
were also run once at the crossings that those corners leave out, outside CI, with
`python3 design/crossed_corners.py` (schematic, every bench on the codes that the logic found on that crossing's
model). slow_cold, the slow devices at -40 C, is a locked corner and runs in every CI run.

| Crossing | Devices | vdd, vddq | Temperature | Resistors and capacitors | rext_pct |
|---|---|---|---|---|---|
| fast_hot_low | ff | 1.14 V, 0.38 V | 125 C | bcs | -1 |
| fast_wcs | ff | 1.26 V, 0.42 V | -40 C | wcs | +1 |
| slow_bcs | ss | 1.14 V, 0.38 V | 125 C | bcs | -1 |

## Results

The `blocks`, `txblocks` and `rxblocks` benches ran at each crossing, the lane did not. Every figure that a row
of `signoff/lane.toml` judges is listed where it misses its limit or budget; all others held. The receive rows
(`rx_`) are from a later run of the `rxblocks` bench alone on the mended limiter, `python3
design/crossed_corners.py --bench rxblocks --jobs 1` on commit 94cc58d.

| Figure | Limit | fast_hot_low | fast_wcs | slow_bcs |
|---|---|---|---|---|
| `driver_pullup_ohm`, `driver_pulldown_ohm`, `termination_ohm` | 45 to 55 ohm | 49.4 to 49.9 | 50.6 to 50.7 | 49.6 to 49.8 |
| `tx_return_loss_db` | at least 12 dB | 12.97 | 12.38 | 13.85 |
| `rx_return_loss_db` | at least 12 dB | 14.35 | 14.97 | 14.34 |
| `model_eye_height_mv` | at least 80 mV | 136.3 | 150.4 | 136.2 |
| `cml2cmos_dcd_ps`, first run | at most 4 ps | **9.16** | **6.15** | 0.49 |
| `cml2cmos_dcd_ps`, mended converter | at most 4 ps | 3.04 | 1.98 | 0.69 |
| `pad_edge_min_ps` | at least 150 ps | 151.7 | 186.8 | **143.9** |
| `pad_edge_max_ps` | at most 200 ps | 167.6 | **203.8** | 163.3 |
| `handoff_setup_ps` | at least 150 ps | 480.6 | 580.4 | 196.2 |
| `clkbuf_swing_mv` | at least 550 mV | 621.3 | 673.1 | 620.1 |
| `mux_latch_swing_mv` | at least 550 mV | 582.5 | 645.4 | 570.2 |
| `rx_limit_dcd_ps` | at most 4 ps | **12.02** | **4.53** | 1.86 |
| `rx_preamp_gain_min` | at least 3 | **1.90** | 3.49 | **2.87** |
| `rx_threshold_err_mv` | at most 5 mV | 0.63 | 0.95 | 1.37 |
| `rx_pad_to_slicer_skew_ps` | at most 20 ps | 5.4 | 3.8 | 8.9 |
| `rx_pattern_jitter_ps` | | 21.4 | 14.4 | 14.7 |

After the driver's code devices were narrowed for the transmit return loss, the `blocks` and `txblocks` benches
ran again at the three crossings, `python3 design/crossed_corners.py --bench blocks` and `--bench txblocks` on
commit 5e671f5 (schematic):

| Figure | Limit | fast_hot_low | fast_wcs | slow_bcs |
|---|---|---|---|---|
| `driver_pullup_ohm`, `driver_pulldown_ohm`, `termination_ohm` | 45 to 55 ohm | 49.6 to 49.9 | 50.6 to 51.0 | 49.5 to 50.0 |
| `tx_return_loss_db` | at least 12 dB | 14.81 | 14.39 | 14.88 |
| `rx_return_loss_db` | at least 12 dB | 14.32 | 14.94 | 14.28 |
| `model_eye_height_mv` | at least 80 mV | 136.8 | 151.8 | 136.6 |
| `cml2cmos_dcd_ps` | at most 4 ps | 3.04 | 1.98 | 0.69 |
| `pad_edge_min_ps` | at least 150 ps | 155.6 | 188.8 | **143.9** |
| `pad_edge_max_ps` | at most 200 ps | 167.7 | **201.1** | 151.9 |
| `handoff_setup_ps` | at least 150 ps | 650.8 | 751.4 | 378.0 |
| `clkbuf_swing_mv` | at least 550 mV | 612.7 | 658.2 | 614.7 |
| `mux_latch_swing_mv` | at least 550 mV | 583.0 | 646.5 | 571.1 |

## What failed

No block stopped working at a crossing: every deck ran, every hand-off held and no bit was wrong. Figures of four
blocks missed their budgets. The converter, the limiter's threshold and its duty cycle at slow_bcs are
mended; the rest stands in `signoff/pending`.

- `cml2cmos` loses its duty-cycle balance with fast devices: 9.2 ps hot at low supply and 6.2 ps with the slow
  passives, against 4 ps. Its first inverters each see one side of the CML stage alone, and the output PMOS
  cancels what is left only where the rppd bias and the devices move together. A converter with a stronger
  cross-coupled pair and a third of its bias from a PMOS meets 3.04 and 1.98 ps, and the serialiser hand-off
  keeps its setup margin (attempt record "cml2cmos at the crossed corners, attempt 1", which the design now
  carries).
- The pad edge follows the rppd and MIM of the tap ladders, which its MOS capacitors track only when the
  devices move the same way: 203.8 ps with fast devices and slow passives (201.1 ps in the rerun), 143.9 ps with
  slow devices and fast passives, against 150 to 200 ps. The rppd alone moves the edge by about 26 ps between bcs and wcs, so the four
  combinations of devices and passives span about 41 ps of centre, and with the spread between patterns the
  edge cannot fit the window while the groups are staggered by an rppd ladder (failure note "tx_driver: pad edge
  at the crossed corners", attempt records "tx_pad_edge, attempt 1" and "attempt 2").
- The receive front end missed for two reasons. The limiter's replica loop held its balanced copy 44 mV
  (fast_hot_low) and 36 mV (slow_bcs) above the trip point of its first inverters, because its amplifier ran
  out of range and its tail sat in triode (failure note "rx_limit: loop amplifier out of its range"). That moved
  the threshold by 9.0 and 5.2 mV and gave 26.9 and 7.6 ps of duty-cycle error. With the limiter mended, the
  threshold is within 1.4 mV at every crossing and slow_bcs meets 4 ps (1.86 ps).
- The preamplifier's gain at 0 V input stays at 1.90 at fast_hot_low and 2.87 at slow_bcs, because its loop
  holds the load drop at 0.3 vdd while the pair's headroom follows |Vt| (failure note "rx_preamp: gain below 3
  at two crossed corners"). At fast_hot_low its pair is in triode at the pad's low level, and the limiter's
  duty-cycle error is still 12.0 ps, 4.7 ps of which is at the preamplifier's outputs. At fast_wcs 4.5 ps
  remains, almost all of it the preamplifier's own error (4.0 ps at outp and outn). Both errors at the
  preamplifier's outputs were measured in the circuit of `benches/rx_limit.sp` at the crossing of outp and outn.
