# Bring-up logic

Each die carries one `phy_ctrl`, the synthesisable SystemVerilog in `rtl/`. All of it runs at 125 MHz for
sixteen wires. A strap (`rx_role`) sets the die's role, and the sequencer runs a different bring-up for
each. The transmit die calibrates the pull-up and pull-down legs of its driver and its termination
against the off-die resistor, then sends PRBS7. It has no clock receiver, so it never runs the trim search. The receive die calibrates the same three legs, waits until it sees the
forwarded clock running, trims its clock receiver, waits for the host, searches the reference code of
every wire and frames the received words. The host orders the two dies through their register ports, so
a transmitter never leaves PRBS7 before the receiver has trained.

## Modules

| Module | Clock | Job |
|---|---|---|
| `phy_ctrl` | all four | top level, register port, reset hold, crossings |
| `bringup_seq` | clk125 | the bring-up states by role, a time-out in every waiting state, the error state |
| `clock_monitor` | one clock seen from another | tells the sequencer whether the forwarded clock runs, and on the receive die tells the forwarded clock's domain whether clk125 runs |
| `zcal_loop` | clk125 | 6-bit successive approximation, run straight and swapped and summed into 7 bits, with a flag for a run that ends at 0 or 63 and the straight run on its own. The same module, 5 bits and run once, trims the clock receiver |
| `vref_search` | clk125 | sweeps codes 0 to 127 on all wires with PRBS7 running, keeps each wire's longest error-free run, checks its width and the codes beyond its ends, sweeps once more if a check fails, and sets the run's middle |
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
| `clk125r`, `clk250r` | 1 each | in | receive divider outputs, idle on the transmit die |
| `rx_role` | 1 | in | strap, 1 on the receive die |
| `reg_addr`, `reg_write`, `reg_wdata`, `reg_rdata` | 5, 1, 16, 16 | in, in, in, out | register port on clk125, read data one cycle after the address |
| `tx_data`, `rx_data`, `rx_valid` | 256, 256, 1 | in, out, out | mission words, wire w in bits 16w to 16w+15 |
| `tx_beats`, `rx_beats` | 128 each | out, in | bytes to `ser_cmos8to2` and from `des2to8`, bit 0 first on the wire |
| `zcal_leg`, `zcal_swap`, `zcal_code`, `zcal_cmp` | 2, 1, 7, 1 | out, out, out, in | replica leg (0 pull-up, 1 pull-down, 2 termination), pin swap, replica code 2 * code6, comparator |
| `trim_code`, `trim_cmp` | 5, 1 | out, in | clock-receiver trim and its duty-cycle comparator |
| `pu_code`, `pd_code`, `t_code` | 7 each | out | calibrated codes, 64 until calibrated and in the error state |
| `vref_code` | 112 | out | reference code of each wire, 64 until trained, in the error state, and on the receive die once clk125 has stopped |
| `state`, `sequencer_error`, `mission` | 4, 1, 1 | out | sequencer state and flags |

## Registers

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x00 | CTRL | read and write | 0 rx_go, 1 tx_proceed, 2 tx_mission |
| 0x01 | STATUS | read | 3:0 state, 4 calibrated, 5 sending PRBS7, 6 trained, 7 mission, 8 error, 9 rx_role, 10 forwarded clock running, 11 trimmed, 12 reference search repeated |
| 0x02 | ERROR | read | 7:4 state that failed, 3:0 cause |
| 0x03 to 0x06 | PU, PD, T, TRIM | read | the codes in use |
| 0x07 | RUNS | read | 5:0 the straight run and 13:8 the swapped run of the last impedance leg searched |
| 0x10 to 0x1F | VREF0 to VREF15 | read | 6:0 the wire's reference code, 15:8 the length of its error-free run |

Bit 10 follows the forwarded-clock monitor and is 0 on the transmit die. Bit 11 is set when the trim
ends on a code, and stays 0 on the transmit die. Bit 12 is set once the reference search has begun its
second sweep, and is cleared when a search starts.

RUNS holds the two runs of the leg that the loop searched last, so after an error in a leg (ERROR 0x12,
0x22 or 0x32) it holds that leg's runs, which ERROR alone does not tell apart. An open resistor drives
both runs to 0, a shorted one both to 63, and a comparator stuck at one level one run to 0 and the other
to 63. A comparator stuck in one swap state only leaves one run at an end code and the other near the
middle.

## Bring-up

After reset the logic waits 16 cycles of clk125, then runs the states below. Each time-out counts clk125
cycles from entry to the state, and on expiry the sequencer enters the error state with the cause and the
state recorded in ERROR. The typical times are those of the logic bench.

| State | Code | Die | Leaves when | Time-out | Typical time |
|---|---|---|---|---|---|
| start | 0 | both | at once | 1023 cycles | one cycle |
| pull-up, pull-down, termination | 1, 2, 3 | both | the leg's two runs are done (stuck: error) | 1023 cycles each | 1.5 us each |
| forwarded clock | 11 | receive | the monitor calls the forwarded clock running | 131071 cycles | one cycle if the clock already runs, else 1.2 us after it starts |
| trim | 4 | receive | the 5-bit search is done (stuck: error) | 511 cycles | 0.62 us |
| send PRBS7 | 5 | transmit | the host sets tx_proceed | 131071 cycles | host |
| send framing word | 6 | transmit | the host sets tx_mission | 131071 cycles | host |
| wait | 7 | receive | the host sets rx_go | 131071 cycles | host |
| reference search | 8 | receive | all 128 codes and the codes beyond each run measured, twice if a check fails | 16383 cycles | 44.4 us, or 88.8 to 89.5 us with the repeat |
| framing | 9 | receive | every wire has framed | 131071 cycles | 1.2 us with the host polling every microsecond |
| mission | 10 | both | never | none | |
| error | 15 | both | reset | none | |

The transmit die goes from the termination leg straight to sending PRBS7. The receive die goes from the
termination leg to the forwarded-clock state, and from the trim to the wait. From the trim onwards (trim,
wait, reference search, framing and mission) the receive die leaves for the error state with cause 5 as
soon as the monitor reports the forwarded clock lost. The trim needs the clock receiver running, which
is why the receive die trims only after the check (the review of the trained lane and the drawn core,
finding T1).

### Forwarded-clock check

`clock_monitor` runs a 3-bit counter on clk125r, held in reset by the receive domain's own reset hold, and
crosses bit 2 into clk125 through `sync2`. On clk125 the bit changes every 4 cycles. The monitor calls the
clock running after 32 changes in a row, each within 12 cycles of the one before, which takes about 1 us
once the receive logic has left its reset hold. It calls the clock lost as soon as 12 cycles pass with no
change, so a stop is seen within about 16 cycles. The gap of 12 cycles leaves room for a plesiochronous
clk125r, whose changes land one cycle early or late in the synchroniser, and for a receive clock of up to
twice the nominal period.

### Host order

You bring up the link in this order:

1. Wait until the transmitter shows "sending PRBS7" and the receiver shows "trimmed", then set the
   receiver's rx_go.
2. Wait until the receiver shows "trained", then set the transmitter's tx_proceed. The transmitter
   then sends 0x00FF on every wire, whose sixteen rotations all differ, and the receiver slips until it
   matches.
3. Wait until the receiver shows "mission", then set the transmitter's tx_mission.

The order matters. A receiver that searched before PRBS7 arrived would see only zeros and fail, and a
transmitter that framed early would cut a late receiver's search short (the design review, R2).

### Host window

Every state that waits for the host times out after HOST_LIMIT = 131071 cycles of 8 ns, counted from its
entry, so the sequencer gives up 1048.6 us after it starts to wait. The two dies must therefore leave
reset close enough together that the host can act on both in that time. The window depends on the order
of release, because each die spends a different time before the host can act on it. The receive die's
time is taken with the reference search repeated, its longest bring-up that still trains.

| Release order | The time-out that binds | Window, host acting at once | Host reactions within it |
|---|---|---|---|
| transmit die first | the transmitter's send-PRBS7 state, entered 4.52 us after its release | 1048.6 + 4.52 - 94.65 = 958.4 us | to "trimmed" and to "trained" |
| receive die first | the receiver's wait state, entered 5.15 us after its release | 1048.6 + 5.15 - 4.52 = 1049.2 us | to "sending PRBS7" |

The 94.65 us is the receive die's time from release to trained with no wait for the host, when the first sweep
fails its checks and the second trains, each with a measurement below and above the run. A search that trains
on its first sweep takes 44.7 us less (49.91 us on the bench's ideal tables, and 49.56 us on the model's
typical tables, whose run starts at code 2 and leaves no room for a measurement below it). The window with the
transmit die first is the shorter one, so you must release the two dies less than 955 us apart, which leaves
up to 3.4 us for the host's two reactions. Dies released further apart end in the error state with a time-out
(ERROR 0x51 on the transmitter, or 0x71 on the receiver), which only a reset clears. With the receive die
first, the forwarded clock must also start within 1048.6 us of the end of the receiver's termination leg, or
the forwarded-clock state times out (ERROR 0xB1).

### Errors and safe codes

| Cause | Meaning |
|---|---|
| 1 | time-out |
| 2 | a search ended at an end code (a comparator stuck, or the resistor open or shorted); RUNS tells which |
| 3 | no error-free reference code on a wire, in the repeated sweep |
| 4 | the top code of the reference search (127) error-free on a wire |
| 5 | forwarded clock lost (receive die only) |
| 6 | a wire's longest error-free run narrower than 35 codes, in the repeated sweep |
| 7 | a wire's run unsteady in the repeated sweep: a second run of 4 codes or more, or a clean code 4 codes beyond an end |
| 8 | clk125 stopped and ran again, as seen from the forwarded clock (receive die only) |

In the error state the sequencer sets every code to mid-scale (64 for pull-up, pull-down, termination
and reference, and 16 for the trim) and quiets the transmitter. The trim output goes to 16 even when the
error arrives in the middle of the trim. A comparator that never changes its answer drives one run to 63
and the swapped run to 0, whose sum 63 looks plausible, so each run is checked for an end code on its
own. A comparator stuck in one swap state only leaves the other run in the middle, and that check
catches it too.

A stopped clk125 cannot be caught by logic clocked from it. On the transmit die the other die's time-out
catches it, and the external reset that stops a divider also resets the logic asynchronously. On the receive
die a second `clock_monitor` watches clk125 from the forwarded clock's domain. Once clk125 has run and then
stops, within 16 cycles of clk125r it sets every reference code to 64 and holds it there until reset, even
while the sequencer stands still in the middle of a sweep. If clk125 runs again, the sequencer sees the flag
through a synchroniser and enters the error state with cause 8. The trim code is not forced.

### Reference search

For each code the search waits 16 cycles for the reference to settle, then asks the receive clock domain
for a 16-cycle error window (256 bits, two PRBS7 periods). The window's flags cross back while its
acknowledge is high, when they hold still. Above the eye the slicer returns all zeros, the lock-up state of
PRBS7, which the checker counts as errors.

The search sweeps codes 0 to 127 on every wire at once and keeps each wire's longest error-free run, the
lower one on a tie. It then measures each wire once at the code 4 below its run and once at the code 4
above it, skipping a measurement that no wire has in range, and judges every wire by the rules below. A
sweep that fails on any wire is repeated once from code 0, and the second sweep trains or ends in the
error state. On success every wire takes the middle of its run, the lower code of the two middles of an
even run.

| Rule | Value | Reason |
|---|---|---|
| least run width (`EYE` less twice `NOISE`) | 35 codes | the specification's 80 mV eye at 1.85 mV a code is 43 codes, less the edge noise at both ends |
| edge noise (`NOISE`) | 4 codes, 7.4 mV | with 2 mV rms of noise at an eye's edge, as the model assumes, a decision within 4 codes of the edge can go either way |
| noise run | under 4 codes | a clean run that short lies within the edge noise and is ignored; a second run of 4 codes or more fails the sweep |
| measurement beyond the run | 4 codes past each end | a clean code there means that errors that do not come from the eye, such as a stopped transmit clock, cut the run short |
| error-free code 127 | error, cause 4, no repeat | the eye may reach beyond the range, and a burst can only add errors |
| error-free code 0 | the run's lower edge | the received zeros sit at ground |

Code 0 is ground, the lowest level that a received zero can take, and the eye's lower edge lies only a
few millivolts above it, so a receiver offset of a few millivolts toward the ones (well inside the 25 mV
that the specification allows) leaves code 0 error-free. The run then stops at code 0 and its middle lies
above the eye's own by half the part that the range cuts off. The width test bounds this, because the
chosen code always has at least 17 error-free codes (31 mV) on each side. An eye moved 14 codes down on
the model's typical tables trains at 31, the middle of codes 0 to 62, with no repeat. Moved 45 codes down
or more it faults with cause 6.

A stop of the transmit die's clock, or any burst of errors, can split the run or cut off one of its ends, and
the repeat sweeps again once the burst has passed. A sweep with one error-free code two codes beyond each edge
of its run, as edge noise leaves it, trains at once at the main run's middle. The repeat adds 44.4 to 44.8 us
(a sweep and one or two measurements beyond the run), so the search takes 44.4 us on the model's tables when
it trains on its first sweep and 88.8 to 89.5 us with the repeat, within the state's time-out of 131 us. The
failure note "vref_search: a run of any width, or one part of a split run, trained" gives the cases that led
to these rules.

### Receive gearbox timing

`rx_gearbox` loads `pair` on the falling edge of clk250r, and `current` captures it on clk125r. Because
clk125r is divided from the rising edge of clk250r, a `pair` loaded on that rising edge would change in
the same edge that clocks its capture, and the testbench would capture the new value where static timing
times the old one (the review of the trained lane and the drawn core, finding T12). Loaded on the falling
edge, `pair` has held for half a clk250r cycle (2 ns) when clk125r rises, so the testbench and the flow
agree on the value. Both paths into and out of `pair` are now half-cycle paths, which the flow times
without a special constraint, and the hold margin on the capture is 2 ns less the divider's delay. This
was preferred to declaring clk125r a generated clock with the divider's delay, because it removes the race
from the testbench as well.

## Testbench and the training program

`make logic` (part of `make build`) builds `build/logic/train` with Verilator from `rtl/bench/train_tb.sv`.
It joins two `phy_ctrl` instances, die A transmitting and die B receiving, and models the analog side from
one folder of tables. The clocks are those of the link.

| Clock | Die A (transmit) | Die B (receive) |
|---|---|---|
| clk250, clk125 | divided from A's 500 MHz clock, reset by A's reset | divided from B's own 500 MHz oscillator, which starts a quarter period later and runs 200 ppm slower (`+ppm_b`), reset by B's reset |
| clk250r, clk125r | idle, held low | divided from A's 500 MHz clock after 1.1 ns of flight, reset by B's reset |

The forwarded clock runs from power-up, independent of both dies' resets, as the transmit die's clock
tree runs before its logic leaves reset. Both dies' impedance comparators read `zcal_pu.hex`,
`zcal_pd.hex` and `zcal_t.hex` at the replica code. Die A's trim comparator is tied low, because it has
no clock receiver. Die B's trim comparator reads `cktrim.hex` at the trim code. Every bit that A sends is
flipped where the error mask of B's current reference code (`vref_mask.hex`) marks its place in the PRBS7
period, found from the seven bits sent before it.

```
build/logic/train +tables=DIR [options]
```

| Option | Effect |
|---|---|
| `+tables=DIR` | folder of the five tables |
| `+zcal_only` | read the three impedance tables only, and stop once B has calibrated |
| `+trace=FILE` | write B's state and codes to a CSV file at every change |
| `+stagger_us=N +late=0\|1` | die A (0) or die B (1) leaves reset N us after the other |
| `+rx_phase=0..15` | phase of B's receive dividers |
| `+all_zero` | the received bits held at zero |
| `+wire_spread` | wire w's eye moved by 3 (w mod 5) - 6 codes |
| `+stop_clk125` | A's reset returns at 3 us and stays, so its clk125 stops |
| `+stall_b_us=N +stall_b_len_us=M` | B's clk125 stops at N us with no reset, for M us (default for good) |
| `+ppm_b=N` | B's oscillator N ppm slower than A's, faster when negative (default 200) |
| `+eye_shift=N` | every wire's eye moved up by N codes, down when negative, the end rows held beyond the range |
| `+stop_tx_us=N +stop_tx_len_us=M` | A's clk125 stops N us after B enters the reference search, for M us (default 10) |
| `+burst_us=N +burst_len_us=M` | the received bits held at zero N us after B enters the reference search, for M us (default 10) |
| `+fwd_start_us=N` | the forwarded clock into B starts at N us (default 0) |
| `+fwd_stop_us=N +fwd_stop_len_us=M` | the forwarded clock into B stops at N us for M us |
| `+stuck_leg=0..3 +stuck_level=0\|1 +stuck_swap=0\|1\|2` | B's raw comparator output for the pull-up (0), pull-down (1), termination (2) or trim (3) held at the level while the swap is 0, while it is 1, or in both swap states (2, the only choice for the trim) |

The program prints the figures below, one `name = value` a line, and exits non-zero when a die ends in
its error state, the host times out, a mission word is wrong or a table is missing or garbled.

| Figure | Meaning |
|---|---|
| `pu_code`, `pd_code`, `t_code`, `vref_code`, `trim_code`, `vref_code_w0` to `vref_code_w15` | die B's codes |
| `vref_width_w0` | the width of wire 0's chosen run on die B |
| `cal_time_us`, `zcal_time_us` | B's release to the end of its three legs |
| `clock_check_time_us` | B's time in the forwarded-clock state |
| `trim_time_us` | B's time in the trim |
| `vref_time_us` | B's time in the reference search |
| `rx_bringup_time_us` | B's release to trained, less its wait for the host, so the sum of the four parts above |
| `rx_ready_time_us` | B's release to the wait state |
| `host_wait_time_us`, `host_proceed_time_us` | the host's reaction to B's "trimmed" and to its "trained" |
| `tx_prbs_time_us` | A's release to sending PRBS7 |
| `train_time_us` | the later release to mission |
| `host_limit_cycles` | the host time-out of the sequencer |
| `oscillator_b_ppm` | how much slower B's oscillator runs than A's |
| `die_a_trim_starts`, `die_a_receive_clock_edges` | trims started and receive clock edges on die A |
| `die_a_...`, `die_b_...` | each die's state, error, error state and cause, clock-running, trimmed and search-repeated bits, the two runs in RUNS (`zcal_run0`, `zcal_run1`), codes and whether it transmits |
| `mission_words_checked`, `mission_words_bad`, `frame_offset` | the mission check and wire 0's slip offset |
| `host_timeout`, `end_time_us`, `sequencer_error` | how the run ended |

## Logic bench

`python3 benches/logic.py` builds the program if needed, runs the cases below two at a time, checks each
against a Python reference of the same searches, and prints `case_NAME_...` figures, `cases`, `failures`
and the Icarus reset test's `reset_unknown_outputs`. It trains on `model/tables/typical`, `slow`,
`slow_cold` and `fast` where they exist. Until then it says so and trains on two table sets of its own,
written by `tests/cases/logic_tables.py`: ideal legs of 32 to 80 ohm over the code with comparator
offsets of a few percent, and an eye built from PRBS7 with two post-cursors. The cases with the eye moved
down and with the transmit clock stopped run on the model's typical tables (clean codes 2 to 76), and fail
where those tables are missing. Every other case but the training runs on the ideal set. A case that
trains must set every wire exactly on the middle of its run as the Python reference finds it (a tolerance
of 0 codes).

| Case | What it checks |
|---|---|
| `train_CORNER` | codes equal the reference on all 16 wires, 64 mission words unshifted, die A never trims and sees no receive clock edge, and the four parts add up to `rx_bringup_time_us` |
| `tx_receive_clock_idle` | die A reaches PRBS7 within 10 us of its release with its receive clocks idle, never sees the forwarded clock, keeps trim code 16, and the link reaches mission |
| `zcal_only` | the three impedance searches alone |
| `cal_open`, `cal_short` | error in the pull-up state, cause stuck, every code safe, transmitter quiet, and RUNS reads the two runs of the reference (0 and 0 open, 63 and 63 shorted) |
| `eye_low_end` | an eye whose error-free codes reach code 0: the search takes code 0 as the lower edge, trains to the middle of the run and reaches mission |
| `eye_down_14` | every wire's eye on the typical tables moved 14 codes down: trains at 31, the middle of codes 0 to 62, with no repeat |
| `eye_down_45`, `eye_down_70`, `eye_down_75` | the eye moved 45, 70 and 75 codes down, leaving runs of 32, 7 and 2 codes from code 0: error in the reference search with cause 6 after the repeat, safe codes |
| `eye_narrow_40` | an eye clean from code 31 to 50 (20 codes, middle 40): error in the reference search with cause 6 after the repeat |
| `edge_noise` | the ideal eye with one clean code two codes beyond each edge of its run: trains at the main run's middle with no repeat |
| `tx_stop_0us`, `tx_stop_5us`, `tx_stop_15us`, `tx_stop_17us` | A's clk125 stopped for 10 us at 0, 5, 15 and 17 us into B's search on the typical tables, which covers the run's lower end, splits it twice and covers its upper end: the search repeats and trains at 39 |
| `tx_stop_12us_eye_down_14` | the same stop at 12 us with the eye moved 14 codes down: the search repeats and trains at 31 |
| `eye_whole_range` | every code clean: error in the reference search, cause the top code error-free |
| `trim_stuck` | a duty comparator that asks for a higher code at every code ends the trim in the error state |
| `all_zero` | error in the reference search, cause no error-free code |
| `stuck_LEG_levelL_swapS` (18), `stuck_trim_levelL` (2) | B's raw comparator held at 0 or 1, for each leg in swap state 0, 1 or both, and for the trim: error in that leg's state (or the trim), cause stuck, safe codes, within 200 us, and for a leg RUNS reads the reference's two runs. The Python reference first confirms that a run ends at 0 or 63 (0 or 31 for the trim) |
| `stagger_b_late`, `stagger_a_late` | dies 100 us apart in either order, both reach mission, codes equal the reference |
| `oscillator_fast_b_late`, `oscillator_fast_a_late` | the same with B's oscillator 200 ppm faster than A's in place of slower |
| `forward_late_b_first`, `forward_late_a_first` | dies 100 us apart in either order with the forwarded clock starting at 50 us, both reach mission. With the receive die first it waits more than 45 us in the forwarded-clock state |
| `host_window_inside`, `host_window_outside` | the window of each order worked out from an unstaggered run whose first sweep is split by received bits held at zero for 10 us from 5 us into the search, then the transmit die released first, 1 us inside the window less two host polls and 1 us outside the window, in whole microseconds, with the same split. Inside repeats the search and reaches mission. Outside ends A in the error state with a time-out in send PRBS7, safe codes, and no host time-out. The transmit-first window must be the shorter |
| `forward_stop_in_search` | the forwarded clock stopped at 20 us for 10 us ends B in the error state in the reference search with cause 5 and safe codes, within 200 us |
| `forward_absent` | the forwarded clock never starts (A released 100 us after B): B times out in the forwarded-clock state between 1000 and 1100 us |
| `wire_spread` | each wire's eye moved by -6 to +6 codes, each wire finds its own middle |
| `framing` | mission words unshifted from all 16 receive divider phases, 16 distinct slip offsets |
| `clk125_stopped_in_reset` | A held in reset with safe codes, B's wait times out |
| `clk125_stopped_in_search` | B's clk125 stopped for good at 20 us: A's PRBS7 state times out |
| `clk125_rx_stopped_vref_safe` | B's clk125 stopped for good at 30 us: A's PRBS7 state times out, B stands still in the reference search with all 16 reference codes at 64 |
| `clk125_rx_stall` | B's clk125 stopped at 30 us for 10 us: B enters the error state in the reference search with cause 8 and safe codes, within 200 us |
| `bad_tables` | a missing and a garbled table stop the program |

The bench takes a few options.

| Option | Effect |
|---|---|
| `--tables DIR` | take the corner folders from DIR in place of `model/tables` |
| `--program PATH` | run this training program and build nothing |
| `--only GROUP,...` | run only these groups of cases: training, transmit, zcal, failing, stuck, search, stagger, window, forward, spread, framing, stopped, tables, reset |
| `--workdir DIR` | write logs and tables here in place of `build/logic/run` |

`tests/test_logic_fault.py` builds a copy of the RTL with `tests/faults/zcal_stuck_sum.patch`, which
flags a stuck search on the summed code only, and runs the stuck cases against it with
`--program` and `--only stuck` in the same way. The unpatched copy must pass them and the patched copy
must fail. `tests/test_logic_search_fault.py` does the same with the search cases and two patches:
`vref_width_any.patch` accepts a run of any width, which must fail the four narrow cases, and
`vref_no_recheck.patch` never measures beyond the run, which must fail `tx_stop_0us`, `tx_stop_17us` and
`tx_stop_12us_eye_down_14`.

## Results

The run below is the logic bench through `signoff sim signoff/lane.toml logic --corner typical` on commit
a6309c9, on the committed model tables that `make model-tables` wrote from the cells of commit 1111b0f. It
ran 60 cases with 0 failures, and the reset test found 0 unknown outputs of the 1110 output bits checked.
These are logic bench figures on model tables, not transistor runs.

| Corner | pu | pd | t | vref | trim | Calibration | Clock check | Trim | Reference search | Bring-up | To mission |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 52 | 44 | 48 | 39 | 15 | 4.52 us | 0.01 us | 0.62 us | 44.42 us | 49.56 us | 51.5 us |
| slow | 101 | 79 | 64 | 39 | 14 | 4.52 us | 0.01 us | 0.62 us | 44.42 us | 49.56 us | 51.5 us |
| slow_cold | 101 | 64 | 59 | 39 | 15 | 4.52 us | 0.01 us | 0.62 us | 44.42 us | 49.56 us | 51.5 us |
| fast | 26 | 24 | 35 | 39 | 16 | 4.52 us | 0.01 us | 0.62 us | 44.42 us | 49.56 us | 51.5 us |

The codes are those of the search before the width test and the measurements beyond the run (the CI run
on 5e671f5), at every corner. The reference search takes 0.34 us longer for its measurement above the
run, and the time to mission 1 us longer because the bench's host polls every microsecond. The same run
gave the host windows of 958.4 us with the transmit die first and 1049.2 us with the receive die first,
from a bring-up of 94.65 us with the repeated sweep, and ran the window cases at 955 and 960 us.

| Search case | Run | Trained at | Repeated | Outcome |
|---|---|---|---|---|
| `eye_down_14` | codes 0 to 62 | 31 | no | mission |
| `eye_down_45` | 32 codes from code 0 | | yes | cause 6 at 94.6 us |
| `eye_down_70` | 7 codes from code 0 | | yes | cause 6 at 94.6 us |
| `eye_down_75` | 2 codes from code 0 | | yes | cause 6 at 94.6 us |
| `eye_narrow_40` | codes 31 to 50 | | yes | cause 6 at 95.6 us |
| `edge_noise` | codes 23 to 83 | 53 | no | mission |
| `tx_stop_0us`, `tx_stop_5us` | codes 2 to 76 | 39 | yes | mission, search 89.16 us |
| `tx_stop_15us`, `tx_stop_17us` | codes 2 to 76 | 39 | yes | mission, search 88.82 us |
| `tx_stop_12us_eye_down_14` | codes 0 to 62 | 31 | yes | mission, search 88.82 us |

The bench's own table sets gave the codes below, from `python3 benches/logic.py --only training --tables
DIR` with DIR an empty folder, on the logic of the same commit.

| Table set | pu | pd | t | vref | trim | Bring-up | To mission |
|---|---|---|---|---|---|---|---|
| own ideal | 50 | 50 | 50 | 53 | 13 | 49.91 us | 51.5 us |
| own offset | 61 | 41 | 54 | 60 | 21 | 49.91 us | 51.5 us |

Calibration and training take the same time at every corner because every search runs a fixed number of
steps, and the search measures beyond its run on one side of the model's eye and on both sides of the
bench's own. The forwarded clock runs from power-up in these cases, so the clock check takes one cycle.

![Training trace](img/training_trace.png)

The trace above is die B in the typical case of the run above (`trace_typical.csv` of that run, written
through `+trace` of `build/logic/train` on the model's typical tables), drawn by `design/plot_training.py`.
The forwarded clock runs from power-up, so the trim follows the termination leg at once. While a leg is
searched its line shows the replica code. After the sweep the reference is measured once at code 80, 4
codes above the run, before it settles at 39.

## Place and route

`phy_ctrl` goes through the stock OpenROAD flow for IHP SG13G2 from one script, `flow/run.sh` (`make flow`),
with its settings in `flow/config.mk` and its constraints in `flow/phy_ctrl.sdc`. Yosys reads the SystemVerilog
through its built-in slang front end. Every step loads the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C)
Liberty of the kit's cells together, so that repair sees slow setup and fast hold at once, and the script ends
with `flow/report.tcl`, which times the routed block at each corner on its extracted parasitics and writes
`corners.rpt`. The `flow` bench runs the script and prints the figures that the specification's flow rows
read from the flow's own reports: the detailed router's violation count (`5_2_route.json`), the derate that
the final constraints hold (`6_final.sdc`) and the worst setup and hold slack at each corner (`corners.rpt`).

### Constraints

| Clock | Period | Source latency | Ports timed on it |
|---|---|---|---|
| `clk250` | 4 ns | 0 | `tx_beats` (out, 1 ns) |
| `clk125` | 8 ns | 0.3 ns | register port, `tx_data`, comparators (in, 2 ns), codes and status (out, 2 ns) |
| `clk250r` | 4 ns | 0 | `rx_beats` (in, 1 ns) |
| `clk125r` | 8 ns | 0.3 ns | `rx_data`, `rx_valid` (out, 2 ns) |

clk125 is divided from clk250 by `cmos_div2` and its buffer, so it lags clk250 by 0.05 to 0.6 ns. Its source
latency takes the middle of that range and an inter-clock uncertainty of 0.35 ns (setup) and 0.3 ns (hold)
takes the rest, so paths inside one clock carry no spread of their own. The receive pair is treated the same
way. Every clock has 0.1 ns of setup and 0.05 ns of hold uncertainty, and every cell and net delay is derated
by 5% early and late. Paths between the transmit and the receive pair pass two-stage synchronisers or a
handshake, so each keeps a bound of 4 ns with no hold check. `rst_n` reaches only the asynchronous clears of
`reset_hold` and the gates that assert each domain's reset, and `rx_role` is a strap, so both are false
paths.

Port budgets count from the mean clock arrival at the block's own registers, because the host logic and the
analog blocks at the ports hang on the same clock nets. The constraints source the sign-off tool's
`sdc.tcl` for this, and the flow reads them again once the clock tree is built (`flow/post_cts.tcl`), before
it repairs timing. Before that, the budgets count from the clock port, and the first version of these
constraints, which gave clk125 its 0.05 to 0.6 ns as early and late latency, charged the whole spread to every
clk125 path. The flow then put about 1,500 hold buffers on the output ports and missed fast hold by 54 ps.

### Floorplan and routing

The detailed router's first three passes route every net, and on this kit each pass cost 8 to 12 CPU minutes
of the 37 that the router took at 30% utilisation. Every cell pin is on Metal1 and needs a Via1 whose Metal2
pad clashes with a pad on the next track, so most of the router's violations were Metal2 shorts and spacing
between neighbouring cells. The block is therefore placed at 20% utilisation with two sites of padding beside
each cell, which also cut the pin-access step from about 150 s to about 13 s. Pins sit on the top and bottom
edges only, four tracks apart, clear of the via stacks where the power rails meet the ring on the left and
right. Routing tracks follow the cells' grid (0.48 um across, 0.42 um up, Metal1 to Metal5) and global routing
keeps 30% of each layer spare. The clock tree takes clusters of at most 8 sinks, the Liberty fanout limit, and a
buffer every 200 um.

### Results

| Figure | Limit | CI run on 51b12ee |
|---|---|---|
| Routing violations | 0 | 0 |
| Derate, early and late, cells and nets | at least 5% | 5% |
| Worst setup / hold slack at slow | at least 0 | 0.210 / 0.198 ns |
| Worst setup / hold slack at fast | at least 0 | 0.665 / 0.047 ns |
| Cells, cell area, die area | | 20,782, 382,577 um2, 1,724,720 um2 |
| CPU time of the flow | | 1,478 s |

The flow gave the same figures in the CI runs on 9c4943a and 51b12ee and in the development run on 9c4943a's
constraints, because its steps run on two threads with fixed settings and the logic did not change.

![Routed logic](img/logic_layout.png)

The picture is the routed block of a development run of the script on commit 6c1630c with the constraints of
9c4943a (`make flow` into a separate folder), drawn by `flow/plot.py` from the flow's GDS.

## Reset test

`rtl/bench/reset_tb.sv` runs in Icarus. It asserts reset with every clock stopped and counts output bits
that are X or Z, then starts the clocks, releases reset and counts again 2 us later.
