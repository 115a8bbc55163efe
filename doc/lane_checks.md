# Lane checks

The lane deck (`benches/lane_deck.py`, run by `benches/lane.py lane`) is the sign-off's whole transistor link, so
two of its modelling choices are checked against a run without them: the supply network with the whole bus
switching, and the time step. The transmit rails and the time step at typical were checked on commit a4b233c,
the time step at slow on fa852e1 and the receive rails on a871dfd, each with the drawn core extracted, outside CI,
as `signoff sim signoff/lane.toml lane --corner C` in a copy of its commit whose lane command carried the option
named below and a longer time-out. Each run compares 137 PRBS7 bits at typical and 131 at slow, which proves no
low error rate. These runs predate the merged fingers of the drawn cells (`doc/ci_cost.md`), which leave the
circuit as it was.

## Supply noise

In the lane each rail reaches the board through its bumps, package plane and capacitor and balls, and each die
has its own ground return. vddq carries the legs of the other fifteen drivers. The other fifteen slices of each
die draw their data slice's own cell current fifteen times more on a branch of the die's core rail (`fslices` on
vdd_tx, `bslices_rx` on vdd_rx), so the whole bus switches with the victim's bits on both dies. On the receive
die the copy takes the preamplifier, limiter, rx_dbuf, both slicers, the deserialiser and the reference's
switch drivers, and leaves out the pad and the termination, whose current returns through the channel. The
other wires' slicer and deserialiser clock inputs load the tree from a source of their own, because the copy
already holds the data slice's clock inputs. Both core rails and vddq_tx are damped (`decap_vdd`,
`decap_vddq`).

Each die has 32 bump sites beside its sixteen signal bumps. Each bump is taken as 100 pH and 20 mohm.

| Rail | Bumps | What sets the count |
|---|---|---|
| vss_tx | 16 | the drivers' and the clock chain's return |
| vdd_tx | 8 | the serialisers, converters, pre-drivers and clock chain |
| vddq_tx | 8 | the drivers' legs |
| vss_rx | 16 | the core current and the sixteen terminations' return |
| vdd_rx | 14 | every receive slice and the clock receiver |
| vddq_rx | 2 | the reference strings, about 1 mA of steady current |

The option `--ideal-rails` replaces the whole network by a source for each branch and ties both die grounds to
the channel's reference, each through 1 mohm. `--ideal-rails transmit` and `--ideal-rails receive` do that for
one die and leave the other on its network.

### Transmit rails

This check ran on commit a4b233c, when the receive die still carried one slice's current.

| Figure at typical | Power network | Ideal rails | Cost of the noise |
|---|---|---|---|
| bit errors | 0 of 137 | 0 of 137 | |
| eye height at the receive pad | 134.0 mV | 142.3 mV | 8.3 mV |
| margin about vref, smaller side | 60.9 mV | 68.2 mV | 7.4 mV |
| eye width | 0.880 UI | 0.885 UI | 0.005 UI |
| slicer clock edge from the opening's centre | 28.3 ps | 15.7 ps | 12.6 ps |
| ckrx duty error at trim code 15 | 1.7 ps | 5.5 ps | |
| vddq_d noise, peak to peak | 77.8 mV | | |
| vdd_txd / vdd_txc noise, peak to peak | 41.5 / 41.0 mV | | |
| transmit die ground bounce | 8.5 mV | | |

The noise of vddq and vdd_tx costs about 8 mV of the eye and 13 ps of the slicer clock's edge at typical, most of
it through the transmit clock path, whose delay follows vdd_txc and the transmit ground. The trim code comes from
the model's clock path, which has ideal supplies, and the lane on ideal rails leaves 5.5 ps of duty error at that
code where the lane on its network leaves 1.7 ps, so the rails also move the forwarded clock's duty by about
4 ps.

### Receive rails

With the whole bus on the receive die and its former network (two bumps a rail, 307 pF of plain MIM on vdd_rx),
the receive core rail rang at 0.68 GHz and the slicer clock edge missed its row (failure note "Receive core
rail resonance with the whole bus"). The table compares the lane on its network with the same lane whose
receive die alone sits on ideal rails (`--ideal-rails receive`), both at typical on the extracted core.

| Figure at typical | Power network | Receive die on ideal rails | Former receive network |
|---|---|---|---|
| bit errors | 0 of 137 | 0 of 137 | 0 of 137 |
| eye height at the receive pad | 134.4 mV | 133.9 mV | 125.7 mV |
| margin about vref, smaller side | 61.0 mV | 61.3 mV | 55.2 mV |
| eye width | 0.870 UI | 0.875 UI | 0.880 UI |
| slicer clock edge from the opening's centre | 26.0 ps | 27.2 ps | 55.9 ps |
| ckrx duty error at trim code 15 | 2.6 ps | 3.4 ps | 2.7 ps |
| vdd_rxd / vdd_rxc noise, peak to peak | 63.7 / 60.3 mV | | 116.7 / 116.6 mV |
| vddq_r noise, peak to peak | 8.4 mV | | 39.1 mV |
| receive die ground bounce | 4.6 mV | | 35.2 mV |
| energy per bit | 5.623 pJ | 5.631 pJ | 5.624 pJ |

The network column is the lane on 4695356, the ideal column `--ideal-rails receive` on a871dfd (the same deck
with its receive rails replaced), and the last column the lane on 492902c, which drew the bus current on the
former network. Each is one `signoff sim` run of the lane bench with a longer time-out (`patience = 3`).

With its damped rail the receive die's noise no longer costs clock edge at typical. The edge lies 1.2 ps
closer to the opening's centre on the network than on ideal receive rails, and the eye is 0.4 mV taller, where
the former network cost 28.7 ps of edge and 8.2 mV of eye. The receive copies stay out of the energy per bit,
which counts one wire and a sixteenth of the clock path, so it moved by less than 0.01 pJ.

## Clock edge budget

The plan's clock edge budget ("caelum-bridge architecture", section "Link budget at the slow corner") adds its
lines to 44 ps against the 50 ps limit. Each die's rails and the receive path's mismatch take a line beside
them:

| Line | Amount | Run |
|---|---|---|
| transmit launch | 10 ps | plan |
| rx_dbuf against rx_clkbuf | 15 ps | plan |
| the two front-end copies | 5 ps | plan |
| duty-cycle error of cml2cmos, rx_limit and the tree | 12 ps | plan |
| crosstalk on the shielded clock wire | 2 ps | plan |
| transmit rails against ideal rails, typical | 12.6 ps | lane, a4b233c, extracted core |
| receive rails against ideal rails, typical | -1.2 ps, toward the centre | lane, 4695356 against a871dfd, extracted core |
| receive path's mismatch spread, slow | 9.4 ps | clockedge, worst of 8 samples (CI run on 5e671f5) less the run without mismatch (a871dfd), schematic |

The lines do not simply add, because the lane measures them together. The row `clock_edge_offset` holds the
lane's slicer clock edge, which holds every line but mismatch, to 50 ps at every corner, with the whole bus on
both dies. The project row `lane_clock_edge_mismatch` holds the same figure at slow to 50 ps less the mismatch
spread, 40.6 ps, so that the lane's edge and the receive path's mismatch together stay within 50 ps. The row
`clock_edge_mismatch` keeps the receive path's own share, 28 ps, in each mismatch sample on quiet rails.

The lane on 4695356 at the four corners (`signoff sim signoff/lane.toml lane --corner C` with `patience = 3`,
extracted core) keeps both rows with room:

| Corner | Slicer clock edge (ckrx, ckrxb) | `clock_edge_offset` | `lane_clock_edge_mismatch` | vdd_rxd / vdd_rxc noise | vdd_txd / vdd_txc noise |
|---|---|---|---|---|---|
| typical | 26.0 ps (26.0, 22.2) | at most 50 ps | | 63.7 / 60.3 mV | 39.7 / 38.9 mV |
| slow | 18.2 ps (18.2, 11.5) | at most 50 ps | at most 40.6 ps | 51.6 / 49.3 mV | 29.9 / 30.1 mV |
| slow_cold | 21.3 ps (21.3, 17.1) | at most 50 ps | | 52.2 / 49.3 mV | 30.6 / 30.7 mV |
| fast | 22.2 ps (22.2, 16.9) | at most 50 ps | | 80.6 / 75.5 mV | 52.6 / 50.3 mV |

The receive core rail's noise is now mostly the bus's switching at 2.0 GHz, where the spectrum of vdd_rxc less
vss_rx peaks at typical and fast, and no longer a ring.

## Time step

The lane's transient takes at most 25 ps a step with `trtol=25`, where ngspice's own default is 7, because the
lane's 110 ns of transistors cost several CPU minutes a corner. The option `--max-step-ps 5 --trtol 7` runs the
same deck at a 5 ps cap and the default `trtol`. A figure may move by a tenth of its margin to its limit before
the step counts as too coarse.

| Figure | Limit | typical, 25 ps | typical, 5 ps | slow, 25 ps | slow, 5 ps | Largest move against a tenth of the margin |
|---|---|---|---|---|---|---|
| bit errors | 0 | 0 of 137 | 0 of 137 | 0 of 131 | 0 of 131 | |
| eye height | at least 80 mV | 133.95 mV | 133.43 mV | 126.14 mV | 126.30 mV | 0.52 against 4.6 mV |
| margin about vref | | 60.89 mV | 61.31 mV | 58.92 mV | 59.03 mV | |
| eye width | at least 0.6 UI | 0.880 UI | 0.880 UI | 0.910 UI | 0.915 UI | 0.005 against 0.028 UI |
| slicer clock edge from the opening's centre | at most 50 ps | 28.30 ps | 28.83 ps | 23.80 ps | 23.85 ps | 0.53 against 2.2 ps |
| ckrx duty error | at most 4 ps | 1.69 ps | 2.46 ps | 1.19 ps | 0.73 ps | 0.76 against 0.23 ps |
| ckrxb spacing error | at most 4 ps | 1.97 ps | 1.87 ps | 1.28 ps | 1.44 ps | 0.16 against 0.25 ps |
| model against transistors, eye height | within 20% | 8.42% | 8.86% | 9.46% | 9.32% | 0.44 against 1.16 points |
| energy per bit | at most 15 pJ at typical | 5.631 pJ | 5.625 pJ | 4.484 pJ | 4.482 pJ | 0.006 against 0.94 pJ |
| CPU time of the lane deck's transient | | 413 s | 1427 s | 374 s | 1235 s | |

Every figure but the ckrx duty error stays within a tenth of its margin. The duty error, an average over the
compared window of ckrx's high time less half its period, moves by 0.76 ps at typical and 0.46 ps at slow, where a
tenth of its margin is 0.23 ps and 0.28 ps, so the 25 ps step is too coarse for it. Three more runs at typical
on the same commit vary the cap and `trtol` apart:

| Lane transient | ckrx duty error | Move from the 5 ps run | Slicer clock edge | Eye height | CPU time of the transient |
|---|---|---|---|---|---|
| 5 ps, trtol 7 | 2.46 ps | | 28.83 ps | 133.43 mV | 1427 s |
| 10 ps, trtol 25 | 2.38 ps | 0.08 ps | 28.65 ps | 133.53 mV | 719 s |
| 15 ps, trtol 25 | 2.23 ps | 0.23 ps | 28.36 ps | 133.34 mV | 562 s |
| 25 ps, trtol 7 | 0.83 ps | 1.63 ps | 27.91 ps | 133.27 mV | 722 s |
| 25 ps, trtol 25 | 1.69 ps | 0.76 ps | 28.30 ps | 133.95 mV | 413 s |

Both settings move the duty error. At trtol 25 it closes on the 5 ps run as the cap falls from 25 to 10 ps,
and at the 25 ps cap `trtol` alone moves it by 0.86 ps. No run took a 10 ps cap with `trtol=7`, so the table
does not show how much `trtol` still moves the duty error at 10 ps. It shows only that the pair of a 10 ps cap
and `trtol=25` reads the duty error within 0.08 ps of the 5 ps run at typical, where a tenth of its margin at
2.38 ps is 0.16 ps.

The lane now runs at a 10 ps cap with `trtol=25` (`LANE_MAX_STEP` and `LANE_TRTOL` in `benches/lane_deck.py`),
which costs about 1.7 times the CPU time of the 25 ps transient. The pair was then run at slow on commit
fa852e1, once as the CI runs the lane and once at a 5 ps cap with `trtol=7`. Both runs are
`signoff sim CONFIG lane --corner slow` in a clean clone of that commit, the second on a copy of
`signoff/lane.toml` whose lane command adds `--max-step-ps 5 --trtol 7` and whose time-out is longer
(`patience = 12`). The drawn core is extracted and every other cell is its schematic. The table gives every
figure that the lane prints, under its printed name, and a tenth of the margin of the 10 ps run.

| Figure at slow | Limit | 10 ps, trtol 25 | 5 ps, trtol 7 | Move | Tenth of the margin |
|---|---|---|---|---|---|
| `bit_errors` of `bits_compared` | 0 | 0 of 131 | 0 of 131 | | |
| `startup_bits` | at most 60 UI | 40.156 UI | 40.155 UI | 0.001 UI | 2.0 UI |
| `eye_height_mv` | at least 80 mV | 126.76 mV | 126.85 mV | 0.09 mV | 4.7 mV |
| `eye_margin_vref_mv` | | 59.52 mV | 59.50 mV | 0.03 mV | |
| `eye_width_ui` | at least 0.6 UI | 0.915 UI | 0.915 UI | 0 | 0.032 UI |
| `model_pattern_eye_height_mv` | | 138.29 mV | 138.29 mV | 0.00 mV | |
| `model_pattern_eye_width_ui` | | 0.905 UI | 0.905 UI | 0 | |
| `eye_height_model_err_pct` | at most 20% | 9.10% | 9.02% | 0.08 points | 1.09 points |
| `eye_width_model_err_pct` | at most 20% | 1.09% | 1.09% | 0 | 1.89 points |
| `clock_offset_ckrx_ps` | | 24.44 ps | 24.47 ps | 0.03 ps | |
| `clock_offset_ckrxb_ps` | | 16.89 ps | 16.86 ps | 0.03 ps | |
| `clock_offset_ps` | at most 50 ps | 24.44 ps | 24.47 ps | 0.03 ps | 2.6 ps |
| `ckrx_duty_error_ps` | at most 4 ps | 1.77 ps | 1.69 ps | 0.08 ps | 0.22 ps |
| `ckrxb_spacing_error_ps` | at most 4 ps | 2.39 ps | 2.40 ps | 0.01 ps | 0.16 ps |
| `energy_pj_per_bit` | at most 15 pJ at typical | 4.483 pJ | 4.483 pJ | 0.000 pJ | 1.05 pJ |
| `vddq_d_noise_mv` | | 76.93 mV | 76.97 mV | 0.04 mV | |
| `vdd_txd_noise_mv` | | 29.85 mV | 29.88 mV | 0.03 mV | |
| `vdd_txc_noise_mv` | | 30.13 mV | 30.12 mV | 0.02 mV | |
| `vdd_rxd_noise_mv` | | 11.02 mV | 11.02 mV | 0.00 mV | |
| `vdd_rxc_noise_mv` | | 10.87 mV | 10.86 mV | 0.01 mV | |
| `vss_tx_noise_mv` | | 7.93 mV | 7.90 mV | 0.03 mV | |
| `vss_rx_noise_mv` | | 4.01 mV | 3.89 mV | 0.12 mV | |
| `lane_cpu_s` | | 881 s | 1338 s | | |
| CPU time of the lane deck's transient | | 677 s | 1127 s | | |

At slow the 10 ps cap with `trtol=25` also reads every figure within a tenth of its margin of the 5 ps run.
The duty error moves by 0.08 ps against 0.22 ps, the same move as at typical. The pair was not run at
slow_cold or fast. The other decks of the lane bench (calibration, launch and the operating-point starts) keep
their steps. The lane's CPU time stays on `signoff/pending` against its own budget, to be met by a cheaper deck
rather than a coarser step.

## Planted faults

Each `[[fault]]` of `signoff/lane.toml` applies a patch from `tests/faults/` to a copy of the project and reruns
the bench of the row that it names, at that row's corners and samples. The fault is caught only when that row
fails. Each patch begins with a note that it is a deliberate test bug. The two circuit faults are aimed at short
runs (the blocks bench at slow alone, and the ten mismatch samples of the offsets bench) because CI runs every
fault.

| Patch | Slip | Row | Without the fault | With the fault |
|---|---|---|---|---|
| `logic_swap_sum.patch` | the impedance loop adds one to the sum of its two searches | `logic_failures`, at most 0 | 0 of 60 cases | 59 checks |
| `tx_ladder_rhigh.patch` | the first section of both tap ladders of `tx_driver` drawn as rhigh in place of rppd | `model_eye_height_slow`, at least 80 mV (model) | 137.35 mV | 72.8 mV |
| `preamp_ref_fingers.patch` | the reference device of `rx_preamp`'s input pair drawn with 12 fingers where the input device has 16 | `rx_offset`, within 25 mV at 3 sigma (schematic) | -9.99 to 8.08 mV | 11.12 to 30.42 mV |

The ladder fault reaches its row only through the link model. The section measures 4.76 kohm at slow where the
rppd measures 0.93 kohm, so the three later driver groups switch late. The model takes its pulse response from
the edge deck of the pre-driver, driver and pad into 50 ohm, where the pad edge from 10 to 90% grows from 181 and
179 ps to 464 and 451 ps at slow. The model's worst-case eye then falls from 137.35 to 72.8 mV, and its width from
0.90 to 0.85 UI. The ladder carries no leg current, so the calibrated impedances stay at 50.5 and 50.9 ohm. The
driver's own pad-edge rows of the same bench fail as well. Slower slips of the same ladder (its first section ten
times as long, or a whole ladder of rhigh) left the model's front-end deck unable to follow the isolated bits of
its pattern, and the bench stopped before it printed the eye, which is no catch.

The finger fault makes the pair a quarter narrower on its reference side, which moves the receiver's offset by
21.7 mV before mismatch (the offsets deck run outside signoff at typical on 42227e2). Under the offsets bench's mismatch the offset at 3 sigma spans 11.12 to 30.42 mV,
where the limit is 25 mV.

The figures come from these runs. Every cell that the three rows read is simulated as its schematic.

- `signoff run signoff/lane.toml --only faults` on f9604a1. Each fault's own run failed its row with the figure
  in the table (the logic fault fails 59 checks). The check's reference run of the clean copy printed 137.35 mV
  and 0.90 UI for the model at slow, 0 failures in 60 logic cases and the same ten offsets as below, but it
  had not finished the clockedge bench after its 60 minutes on a shared host, so the check itself ended in an
  error and this run is no proof that the faults are caught.
- `signoff sim signoff/lane.toml blocks --corner slow` on 42227e2 with the ladder patch applied, which printed
  the same 72.8 mV. The edge times come from the model decks run outside signoff (`python3 -m model.tables
  slow`) on the same commit with and without the patch, and the section's resistance from an operating point
  of the two resistors alone.
- `signoff sim signoff/lane.toml offsets --corner typical` on 42227e2, 10 samples, without and with the finger
  patch.
