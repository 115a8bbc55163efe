# Decks of the drawn cells: wire loads one node off

When the spine and the other wire loads moved out of the drawn cells into the decks, each capacitor in `benches/cml_clkbuf.sp` landed one node before the net that it stands for. The spine's 340 fF of the positive side sat on the buffer's input `inn` and the negative side's on `ckp`, so `ckn` carried no spine at all. The divider's first wire sat on `vdd`, and the mux's output wires sat on `ckn` and `mxp`. The bench then read a lighter and lopsided load.

| Figure (slow, schematic) | Loads one node off | Loads on the outputs |
|---|---|---|
| `cml_clkbuf_swing_mv` (ckp) | 605.2 | 603.1 |
| ckn swing (mV) | 635.2 | 603.1 |
| `cml_clkbuf_duty_pct` | 50.26 | 50.00 |
| `cml_clkbuf_delay_ps` | 81.0 | 89.8 |

Every capacitor now sits on the output that it loads: the spine on `ckp` and `ckn`, the divider's wires on `dip`, `din`, `dqp` and `dqn`, and the mux's on `mxp` and `mxn`. The `cml_div2`, `cml_mux2`, `divider`, `handoff`, `rst_sync` and `ser_cmos8to2` decks had the same shift (in `cml_mux2` the output wires sat on `ckn` and `outp`), and are mended alike. The script that inserted the capacitors counted the ports from the instance's name. `tests/test_deck_wire_loads.py` now checks, in every deck with a drawn cell and in the lane's transmitter, that each wire load sits on an output of the instance that it follows.

Runs: `signoff sim CONFIG cml_clkbuf --corner slow --schematic`, with CONFIG a copy of the drawn core's configuration that lists this bench, once with the deck before the fix and once after.
