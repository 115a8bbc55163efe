# caelum-bridge

caelum-bridge is the physical layer of a chiplet-to-chiplet link in IHP SG13G2 (sg13_lv devices, 1.2 V core and
0.4 V driver rail). Sixteen single-ended data wires run at 2 Gb/s beside one forwarded 1 GHz clock over 15 mm of
organic-package microstrip. This repository holds one slice of it in transistors: the transmitter and receiver of
one data wire and the whole forwarded clock path, with the two neighbouring wires as testbench sources.

```
 TX die
 8b@250M ─► ser_cmos8to2 ─q0,q1@1G─► cml_mux2 ► cml2cmos ► tx_predrv ► tx_driver ► pad_esd ═══ data wire
             ▲ck250 ▲ck500 I,Q        ▲ck1g I                          (pu, pd codes)
 ck1g I ► cml_clkbuf ─┬► cml_div2 ─I,Q► cml2cmos ×2 ─ck500 I,Q─► cmos_div2 ─ck250─► cmos_div2 ─ck125
                      └► 16 mux clock inputs, spine       rst_sync releases every divider on ck1g
 ck1g Q ► cml_clkbuf ─► cml_mux2 (1,0) ► cml2cmos ► tx_predrv ► tx_driver ► pad_esd ═══ clock wire

 RX die
 data wire ═► pad_esd ─┬ rx_term (code)
                       └► rx_preamp ◄ rx_vref (code) ► rx_limit ► rx_dbuf ─► rx_slicer ×2 ─► des2to8 ─8b@250M─►
 clock wire ═► pad_esd ─┬ rx_term                                                ▲ ckrx, ckrxb
                        └► rx_preamp ◄ rx_clkref ► rx_limit ► rx_clkbuf ┴► cmos_div2 ×3 ─ ck500r, ck250r, ck125r
```

## Results

RESULTS_TABLE

Schematic means the transistor netlists of `cells/` with estimated wire loads and no layout. Model means the
project's own Python model. Each figure names the run that made it; a short run proves no low error rate, so the
bit counts are given as simulated.

## Use

You need the tools of the machine image (ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11) and the
Python packages of `requirements.txt`. The project also needs `signoff`, the sign-off tool installed on the
machine, which judges every figure against the specification's limits. Its last line decides: only
SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every open item stands on `signoff/pending`.

Run the lane at the typical corner:

```
signoff sim signoff/lane.toml lane --corner typical
```

Run the tests:

```
make test
```

`bash .ci/run` installs the Python packages, builds, runs the tests and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`. CI_WALL_TIME

| Target | What it does |
|---|---|
| `make test` | the measurement and model tests (pytest) |
| `make blocks CORNER=slow` | every block deck at one corner, through signoff |
| `make lane CORNER=typical` | the transistor lane at one corner, through signoff |
| `make tables` | the gm/ID and delay tables of `design/tables/` (recorded, not run in CI) |
| `make divider-study` | the CMOS and CML divider study and its plot (recorded, not run in CI) |
| `make codes` | the DC sweep of the driver and termination legs that picks the fixed code set |
| `make plots` | the channel-loss plot, and the eye plot from the last lane run |

## Design

DESIGN_SECTION

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block |
| `benches/` | unit decks, the lane and block benches, the fixed code set |
| `measure/` | the measurements that turn waveforms into figures, with the deck runner |
| `model/` | the channel model (RLGC ladder, ngspice subcircuit and scikit-rf network) |
| `design/` | sizing tables, the divider study, the code sweep and the plot scripts |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | the design review, the divider study, design failures and plots |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
