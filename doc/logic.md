# Bring-up logic

Each die carries one `phy_ctrl`, the synthesisable SystemVerilog in `rtl/`. It calibrates the driver's
pull-up and pull-down legs and the termination against the off-die resistor, trims the clock receiver,
and on the receiving die searches the reference code of every wire and frames the received words. All of
it runs at 125 MHz for sixteen wires. A strap (`rx_role`) tells the sequencer whether its die transmits
or receives, and the host orders the two dies through their register ports, so a transmitter never
leaves PRBS7 before the receiver has trained.

## Modules

| Module | Clock | Job |
|---|---|---|
| `phy_ctrl` | all four | top level, register port, reset hold, crossings |
| `bringup_seq` | clk125 | the bring-up states, a time-out in every waiting state, the error state |
| `zcal_loop` | clk125 | 6-bit successive approximation, run straight and swapped and summed into 7 bits; flags a run that ends at 0 or 63. The same module, 5 bits and run once, trims the clock receiver |
| `vref_search` | clk125 | sweeps codes 0 to 127 on all wires with PRBS7 running, keeps each wire's longest error-free run and sets its middle |
| `prbs7_gen` | clk125 | x^7 + x^6 + 1, 16 bits a cycle, bit 0 sent first, one seed per wire |
| `prbs7_chk` | clk125r | self-seeded, checks every bit against bits k-7 and k-6, and counts seven zeros in a row as an error |
| `error_window` | clk125r | clears the error flags on request, collects them for 16 cycles and holds them for the sequencer |
| `word_framer` | clk125r | slips each wire one bit at a time until the framing word 0x00FF is seen four times in a row |
| `tx_gearbox` | clk125 to clk250 | 16 to 8 bits, low byte first, aligned by a toggle that marks each new word |
| `rx_gearbox` | clk250r to clk125r | 8 to 16 bits, with a 4-bit slip offset per wire over the last two words |
| `reset_hold` | each clock | asserts reset straight from the pin and releases it after 16 cycles of its own clock |
| `sync2` | receiving clock | two-stage synchroniser |

No module drives a divider reset. The dividers are reset only by the external reset, so a sequencer state
can never stop its own clock (the design review, finding 7).

## Ports

| Port | Width | Direction | Meaning |
|---|---|---|---|
| `rst_n` | 1 | in | external reset, low active |
| `clk125`, `clk250` | 1 each | in | transmit divider outputs |
| `clk125r`, `clk250r` | 1 each | in | receive divider outputs |
| `rx_role` | 1 | in | strap, 1 on the receiving die |
| `reg_addr`, `reg_write`, `reg_wdata`, `reg_rdata` | 5, 1, 16, 16 | in, in, in, out | register port on clk125, read data one cycle after the address |
| `tx_data`, `rx_data`, `rx_valid` | 256, 256, 1 | in, out, out | mission words, wire w in bits 16w to 16w+15 |
| `tx_beats`, `rx_beats` | 128 each | out, in | bytes to `ser_cmos8to2` and from `des2to8`, bit 0 first on the wire |
| `zcal_leg`, `zcal_swap`, `zcal_code`, `zcal_cmp` | 2, 1, 7, 1 | out, out, out, in | replica leg (0 pull-up, 1 pull-down, 2 termination), pin swap, replica code 2 * code6, comparator |
| `trim_code`, `trim_cmp` | 5, 1 | out, in | clock-receiver trim and its duty-cycle comparator |
| `pu_code`, `pd_code`, `t_code` | 7 each | out | calibrated codes, 64 until calibrated and in the error state |
| `vref_code` | 112 | out | reference code of each wire, 64 until trained and in the error state |
| `state`, `sequencer_error`, `mission` | 4, 1, 1 | out | sequencer state and flags |

## Registers

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x00 | CTRL | read and write | 0 rx_go, 1 tx_proceed, 2 tx_mission |
| 0x01 | STATUS | read | 3:0 state, 4 calibrated, 5 sending PRBS7, 6 trained (the receiver's done bit), 7 mission, 8 error, 9 rx_role |
| 0x02 | ERROR | read | 7:4 state that failed, 3:0 cause (1 time-out, 2 code stuck at an end, 3 no error-free code, 4 an end code error-free) |
| 0x03 to 0x06 | PU, PD, T, TRIM | read | the codes in use |
| 0x10 to 0x1F | VREF0 to VREF15 | read | 6:0 the wire's reference code, 15:8 the length of its error-free run |

## Bring-up

After reset the logic waits 16 cycles of clk125, then runs the states below. Both dies calibrate all
three legs and trim their clock receiver. From there the transmitting die sends PRBS7 and the receiving
die waits for the host. Each time-out counts clk125 cycles from entry to the state, and on expiry the
sequencer enters the error state with the cause and the state recorded in ERROR.

| State | Code | Leaves when | Time-out | Typical time |
|---|---|---|---|---|
| pull-up, pull-down, termination | 1, 2, 3 | the leg's two runs are done (stuck: error) | 1023 cycles each | 1.5 us each |
| trim | 4 | the 5-bit search is done (stuck: error) | 511 cycles | 0.7 us |
| send PRBS7 (transmitter) | 5 | the host sets tx_proceed | 131071 cycles | host |
| send framing word (transmitter) | 6 | the host sets tx_mission | 131071 cycles | host |
| wait (receiver) | 7 | the host sets rx_go | 131071 cycles | host |
| reference search (receiver) | 8 | all 128 codes measured | 16383 cycles | 44 us |
| framing (receiver) | 9 | every wire has framed | 131071 cycles | 1.2 us with the host polling every microsecond |
| mission | 10 | never | none | |
| error | 15 | reset | none | |

The host brings up the link in this order:

1. Wait until the transmitter shows "sending PRBS7" and the receiver shows "calibrated", then set the
   receiver's rx_go.
2. Wait until the receiver shows "trained", then set the transmitter's tx_proceed. The transmitter
   then sends 0x00FF on every wire, whose sixteen rotations all differ, and the receiver slips until it
   matches.
3. Wait until the receiver shows "mission", then set the transmitter's tx_mission.

The order matters. A receiver that searched before PRBS7 arrived would see only zeros and fail, and a
transmitter that framed early would cut a late receiver's search short (the design review, R2).

### Reference search

For each code the search waits 16 cycles for the reference to settle, then asks the receive clock domain
for a 16-cycle error window (256 bits, two PRBS7 periods). The window's flags cross back while its
acknowledge is high, when they hold still. An end code (0 or 127) that is error-free on any wire is an
error, never an edge, because the eye may reach beyond the range. Above the eye the slicer returns all
zeros, the lock-up state of PRBS7, which the checker counts as errors.

### Errors and safe codes

In the error state the sequencer sets every code to mid-scale (64, and 16 for the trim) and quiets the
transmitter. A comparator that never changes its answer drives one run to 63 and the swapped run to 0,
whose sum 63 looks plausible, so each run is checked for an end code on its own. A stopped clk125 cannot
be caught by logic clocked from it. The other die's time-out catches it, and the external reset that stops
a divider also resets the logic asynchronously.

## Testbench and the training program

`make logic` (part of `make build`) builds `build/logic/train` with Verilator from `rtl/bench/train_tb.sv`.
It joins two `phy_ctrl` instances, die A transmitting and die B receiving, and models the analog side from
one folder of tables. The comparators read `zcal_*.hex` at the replica code and `cktrim.hex` at the trim
code. Every bit that A sends is flipped where the error mask of B's current reference code
(`vref_mask.hex`) marks its place in the PRBS7 period, found from the seven bits sent before it. The
receive dividers run from A's clock after 1.1 ns of flight.

```
build/logic/train +tables=DIR [+zcal_only] [+trace=FILE]
```

It prints `pu_code`, `pd_code`, `t_code`, `vref_code`, `trim_code`, `cal_time_us` and
`train_time_us` of die B and `sequencer_error`, and exits non-zero when a die ends in its error state, the
host times out, a mission word is wrong or a table is missing or garbled. The bench's own options are
`+stagger_us=N +late=0|1` (die A or B leaves reset N us late), `+rx_phase=0..15` (receive divider phase),
`+all_zero` (the received bits held at zero), `+wire_spread` (wire w's eye moved by 3 (w mod 5) - 6 codes), `+stop_clk125` (A's reset returns at 3 us and stays, so its
clk125 stops) and `+stall_b_us=N` (B's clk125 stops at N us with no reset).

## Logic bench

`python3 benches/logic.py` builds the program if needed, runs the cases below, checks each against a
Python reference of the same searches, and prints `case_NAME_...` figures, `cases`, `failures` and the
Icarus reset test's `reset_unknown_outputs`. It trains on `model/tables/typical`, `slow`, `slow_cold` and
`fast` where they exist. Until then it says so and trains on two table sets of its own, written by
`tests/cases/logic_tables.py`: ideal legs of 32 to 80 ohm over the code with comparator offsets of a few
percent, and an eye built from PRBS7 with two post-cursors.

| Case | What it checks |
|---|---|
| train on each table set | codes equal the reference on all 16 wires, 64 mission words unshifted |
| zcal only | the three impedance searches alone |
| resistor open, resistor short | error in the pull-up state, cause stuck, every code safe, transmitter quiet |
| eye wider than the range | error in the reference search, cause an end code error-free, once with code 0 clean and once with every code clean |
| trim stuck | a duty comparator that asks for a higher code at every code ends the trim in the error state |
| all-zero input | error in the reference search, cause no error-free code |
| dies 100 us apart, either order | both dies reach mission, codes equal the reference |
| wire spread | each wire's eye moved by -6 to +6 codes, each wire finds its own middle |
| framing | mission words unshifted from all 16 receive divider phases, 16 distinct slip offsets |
| clk125 stopped in reset | A held in reset with safe codes, B's wait times out |
| clk125 stopped in the search | A's PRBS7 state times out |
| bad tables | a missing and a garbled table stop the program |

`python3 benches/logic.py --tables DIR` takes the corner folders from DIR in place of `model/tables`.

Two runs of the bench are recorded here, both passing every case with 0 failures and 0 unknown outputs of
the 1110 output bits checked in the reset test. The first used `--tables` on a copy of the model's tables
generated from the cells of commit ab63c2e, before those tables were in `model/tables` of this branch
(18 cases). Its codes equal those that the model's own summaries imply at every corner.

| Corner | pu | pd | t | vref | trim | Calibration | To mission |
|---|---|---|---|---|---|---|---|
| typical | 46 | 43 | 42 | 41 | 11 | 4.52 us | 51.5 us |
| slow | 90 | 75 | 70 | 42 | 4 | 4.52 us | 51.5 us |
| slow_cold | 88 | 64 | 57 | 42 | 9 | 4.52 us | 51.5 us |
| fast | 22 | 24 | 25 | 40 | 17 | 4.52 us | 51.5 us |

The second ran without model tables, so it trained on the bench's own sets (16 cases).

| Table set | pu | pd | t | vref | trim | Calibration | To mission |
|---|---|---|---|---|---|---|---|
| own ideal | 50 | 50 | 50 | 53 | 13 | 4.52 us | 51.5 us |
| own offset | 61 | 41 | 54 | 60 | 21 | 4.52 us | 51.5 us |

Calibration and training take the same time at every corner because every search runs a fixed number of
steps. These are logic bench figures on model tables, not transistor runs.

![Training trace](img/training_trace.png)

The trace above is die B in the first run's typical case (`+trace` of `build/logic/train` on the model's
typical tables of cells ab63c2e), drawn by `design/plot_training.py`. While a leg is searched its line
shows the replica code.

## Reset test

`rtl/bench/reset_tb.sv` runs in Icarus. It asserts reset with every clock stopped and counts output bits
that are X or Z, then starts the clocks, releases reset and counts again 2 us later.
