# CI cost

CI must finish within two hours on a host of two cores, so the CPU time of `bash .ci/run` (user and system,
measured with `/usr/bin/time -v`) must stay within 9,000 s before the logic's flow is added, and within
12,000 s with it. A clean-clone CI run on commit fa852e1 spent 15,566 s. This page gives where that time went,
what a time step of the lane costs, the cuts that were made, and the checks that show each cut leaves every
row's figure where it was.

## Where the time went

The table below sums the CPU time that each bench's ngspice runs reported (`finished NAME in X s, Y CPU s`)
in a clean-clone CI run on fa852e1 started on this host while other simulations ran beside it, so every figure
is about a third higher than on a quiet host. The run was stopped once the lane's transients had started, so
the lane and clockedge rows hold what had finished by then; the review of that commit gives the rest of the
lane (928 to 1019 s a corner, of which the lane deck's transient took 716 to 806 s).

| Bench | Finished runs | CPU time | Largest decks |
|---|---|---|---|
| txblocks | 4 corners | 2,487 s | `cml_div2` 1,236 s, `cml_clkbuf` 430 s, `rst_sync` 253 s |
| rxblocks | 4 corners | 1,832 s | `receive` 501 s, `rx_clkref` 226 s, `rx_vref` 213 s, `des2to8` 201 s |
| clockedge | 8 samples, 2 of them finished | 1,081 s | calibration about 110 s a sample, the search and PRBS7 deck about 190 s |
| divider (drawn core) | 4 corners | 815 s | 1 GHz run 200 s |
| lane | calibration, launch and start at 4 corners | 721 s | launch 298 s, start 157 s |
| zcal | 8 samples | 591 s | replica sweep 530 s |
| cktrim | 4 corners and 8 samples | 417 s | clock-path transients 265 s |
| blocks | 4 corners | 297 s | calibration |
| offsets | 10 samples | 183 s | |
| divider (lane) | slow | 171 s | |

Every bench that needs the logic's codes calibrates on its own at its corner (benches share no results), and
a calibration costs about 70 s, or 120 s at slow, where the model runs again at the logic's reference code.
Before the cuts, blocks, txblocks, rxblocks and lane each calibrated at every corner, and clockedge at each of
its eight samples.

## A time step of the lane

The typical lane deck of that run was rerun for its first 6 ns with `rusage all`. It solves 9,847 equations
over 2,056 MOS devices (1,419 NMOS, 637 PMOS), 294 rppd, 48 MIM cells and 16 ESD diodes. Over 617 time
points it took 2,408 Newton iterations (3.9 a point), and of the transient's time, 89% went to loading the
devices (the compact models' evaluation), 5% to factoring the matrix with KLU, 1.3% to solving it and 2.4% to
truncation-error control. A step therefore costs what the device models cost, and only fewer model
evaluations make it cheaper. The three drawn cells held 578 of the MOS devices, one for each finger.

## Cuts

None of the cuts changes a corner, a row, a sample, the bits compared or the lane's 10 ps step cap.

**Parallel fingers.** The extracted netlists of the drawn cells give each finger its own device, although a
capacitance-only extraction connects every finger of a device to the same nets. Each bench now simulates a
drawn cell's parallel identical fingers as one device with the fingers' summed `m` and their mean junction
areas and perimeters (`spice.merged_fingers`). The kit's PSP junction charge and current are linear in the
areas and perimeters at a given bias, and no length-of-diffusion parameter is present, so the merged device
is the same circuit. A finger whose perimeter the kit would clip, or whose junctions the kit sizes itself,
stays apart. A run that draws mismatch keeps every finger, because the kit draws each instance's mismatch on
its own. The clock buffer falls from 172 to 12 devices, the divider from 166 to 31 and the mux from 82 to
34. Against the unmerged netlists the transmit decks at typical printed the same 95 figures but five, which
moved by at most 0.001 ps or 0.001 mV, the clock buffer's swing at slow moved by 0.04 mV, and the divider
bench at slow gave the same fmax with its swing 0.006 mV apart. The clock buffer deck fell from 127 to 33 CPU
s, `cml_div2` from 277 to 100 s, the hand-off from 180 to 124 s, the launch deck from 131 to 56 s and the
divider bench at slow from 197 to 45 s.

**One calibration for the block decks.** The `blocks` bench now runs the decks of the former `txblocks` and
`rxblocks` benches on its own calibration, which removes two calibrations a corner. The project's rows read
their figures from `blocks`. `python3 benches/lane.py txblocks` and `rxblocks` still run one group alone.

**No deck twice.** The lane runs the transmitter's launch deck for its own timing, and the transmit block
bench ran the same deck again for the launch offset and ck250. The lane's launch deck now runs 30 ns and
prints those figures, and the blocks bench leaves it out. The receive deck of the receive blocks simulated
the receiver alone on PRBS7 through the channel for its pattern jitter and its pad-to-slicer skew. The lane
saves the same nets (both receive pads, the clock reference, the slicer inputs and ckrx), so it now measures
them on its own compared window with the same code (`lane.receive_timing`), and the receive deck runs only in
the `rxblocks` mode.

**Unit decks' time steps.** A deck whose transient names no largest step takes ngspice's default, its output
step, which was 1 or 2 ps in eight unit decks. Those decks were run at each corner with a larger cap and
compared with the earlier cap. A cap was kept where every figure that a row reads moved by less than a tenth
of its margin to its limit.

| Deck | Cap | Row | Limit | Largest move | A tenth of the margin there |
|---|---|---|---|---|---|
| `cml_clkbuf` | 1 to 5 ps | `clkbuf_swing` | at least 550 mV | 4.2 mV lower at slow | 5.7 mV |
| `cml_div2` | 1 to 10 ps | `divider_common_source` | 0.25 to 0.35 V at slow | 0.2 mV | 3.7 mV |
| `tx_predrv` | 1 to 5 ps | `tx_pad_edge_min` | at least 150 ps | 0.22 ps at fast | 0.69 ps |
| `tx_predrv` | 1 to 5 ps | `tx_pad_edge_max` | at most 200 ps | 0.24 ps at slow_cold | 1.0 ps |
| `tx_predrv` | 1 to 5 ps | `tx_leg_overlap` | at most 20 ps | 0.11 ps | 1.4 ps |
| `rx_clkref` | 2 to 10 ps | `rx_clkref_mean` | at most 2 mV | 0.098 mV at slow_cold | 0.19 mV |
| `rx_clkbuf` | 2 to 10 ps | `rx_clkbuf_duty` | at most 4 ps | 0.08 ps at typical | 0.34 ps |
| `rx_skew` | 2 to 10 ps | `rx_dbuf_skew` | at most 15 ps | 0.41 ps at slow | 1.2 ps |
| `rx_slicer` | 2 to 10 ps | `rx_slicer_clock_to_q` | at most 150 ps | 0.30 ps at slow_cold | 0.94 ps |
| `rst_sync` | 2 to 10 ps | none | | 0.5 ps of clock to reset | |

The clock buffer's swing was compared on the redrawn cell (`signoff sim` on 041bb8b and the deck at 5 ps on
the same netlists), and the pad edge on the schematic of the same commit, with the deck alone at fast and
slow_cold. The other decks were compared at all four corners on commit 93d9846 against the CI run on fa852e1.
Three decks keep their step: at 10 ps `cml2cmos` moved its duty error by 0.061 ps at fast against a tenth of
0.048 ps, `rx_limit` its duty error by 0.22 ps at fast against 0.080 ps, and `rx_dbuf` its duty error, which
no row reads, by 0.65 ps.

## The closing run

The clean-clone CI run on ae3f997, on 8 cores with nothing else running, took 1085 s of wall time and 7,353 CPU s
(7,244 s user and 109 s system of `bash .ci/run`, `/usr/bin/time -v`), within the 9,000 s that two cores can
finish in two hours with the flow still to come. Its ngspice runs took 6,847 s:

| Bench | CPU time | Largest decks |
|---|---|---|
| lane | 2,584 s | lane deck 465 to 539 s a corner (`lane_cpu_s` 604 to 712 s with calibration, launch and start) |
| blocks | 1,492 s | hand-off 331 s, calibration, `rx_vref`, `des2to8`, `cmos_div2` |
| clockedge | 1,338 s | the search and PRBS7 deck and the calibration of each of 8 samples |
| zcal | 604 s | replica sweep of 8 samples |
| divider (drawn core) | 325 s | 4 corners |
| cktrim | 313 s | 4 corners and 8 samples |
| offsets | 139 s | 10 samples |
| divider (lane) | 52 s | slow |

The tests, the builds, the logic bench with its planted fault, and the Python of every bench took the other
506 s.

## What stays

The lane's transient, at 465 to 539 CPU s a corner, is most of what remains, and each of its time points costs
what about 1,600 MOS devices cost once the drawn cells' fingers are merged. The clockedge bench calibrates each
of its eight samples, and the zcal bench sweeps each sample's replicas over every code. The lane stays above its
6-minute budget (`lane-cpu-time` in `signoff/pending`).

## The 2.5 Gb/s lane

The `lane25` bench runs only at typical and slow, where its rows are. Its decks took 596 and 659 CPU s
(`lane_cpu_s`, `signoff sim` on 9b470c5 on a shared host), of which the lane deck's transient took 448 s at each
corner. Its transient stops at 76 ns where the 2 Gb/s lane's stops near 93 ns, because the same words take a fifth
less time, so it costs less a corner than the 2 Gb/s lane, and it adds about 1,260 CPU s to a CI run. In the CI run
on 9c4943a, on a shared host, it took 1,425 CPU s.

## Planted faults

CI runs every `[[fault]]` of `signoff/lane.toml`, each on a copy of the project, and reruns only the bench of the
row that the fault names, at that row's corners and samples. In `signoff run signoff/lane.toml --only faults` on
f9604a1 the ngspice runs of the ladder fault (the blocks bench at slow) took 448 CPU s and those of the
preamplifier fault (the offsets bench's 10 samples) 162 CPU s. The same benches under `signoff sim` with each
patch applied took 503 and 141 CPU s in all. The logic fault rebuilds the logic and reruns the logic bench.

With `--only faults` the check also runs the whole specification on a clean copy as its reference, because no
spec check ran beside it. That run took 7,325 CPU s of ngspice and had not finished the clockedge bench after its
60 minutes on a shared host, so the check ended in an error. The whole command took 7,723 CPU s (7,647 s user and
77 s system, `/usr/bin/time -v`) and 61 minutes of wall time.


## With the flow

The clean-clone CI run on 9c4943a adds the logic's flow, the 2.5 Gb/s lane and the two circuit faults. It ran
on 8 cores beside two to three simulations of other work, took 2,918 s of wall time and 13,681 CPU s (13,477 s
user and 204 s system), and every bench's CPU time was 20 to 40% above the quiet run on ae3f997 for the same
decks (the 2 Gb/s lane's `lane_cpu_s` 757 to 882 s a corner against 604 to 712 s). Its commands took:

| Bench | CPU time |
|---|---|
| lane | 3,214 s |
| flow | 2,327 s, of which detailed routing 1,659 s and global routing 141 s |
| blocks | 2,046 s |
| clockedge | 1,856 s |
| lane25 | 1,425 s (`lane_cpu_s` 683 and 740 s) |
| zcal | 665 s |
| faults | 604 s (ladder fault 453 s, preamplifier fault 151 s) |
| cktrim | 362 s |
| divider (drawn core) | 352 s |
| offsets | 144 s |
| divider (lane) | 52 s |

The flow's cost is set by the detailed router's first three passes, which reroute every net
("Flow: the detailed router's cost" in `doc/failures/`). The whole figure against the 12,000 s budget is taken
from a run on a quiet host, below.

The clean-clone CI run on 51b12ee, on 8 cores with nothing else running, took 1691 s of wall time and 8,118 CPU s
(7,983 s user and 136 s system of `bash .ci/run`, `/usr/bin/time -v`), against 12,000 s. Its commands took:

| Bench | CPU time |
|---|---|
| lane | 1,912 s (`lane_cpu_s` 429, 448, 445 and 590 s) |
| flow | 1,478 s |
| blocks | 1,131 s |
| clockedge | 1,017 s |
| lane25 | 776 s (`lane_cpu_s` 345 and 435 s) |
| zcal | 430 s |
| faults | 390 s (ladder fault 277 s, preamplifier fault 113 s) |
| cktrim | 223 s |
| divider (drawn core) | 206 s |
| offsets | 110 s |
| divider (lane) | 35 s |

Every bench took about a quarter less CPU time than in the quiet run on ae3f997, the unchanged blocks decks
included (1,131 s against 1,492 s), so the host moves these figures by that much from run to run.
