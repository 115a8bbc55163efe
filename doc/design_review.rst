Design review
=============

The architecture was reviewed by reading and hand calculation before any circuit was drawn, and a second
reading of the plan added three cases (R1 to R3). Each row gives the failing case, its severity, the fix
that the design carries, the run or test that covers it, and whether that cover is in place now. A cover
marked pending waits for a part that is not built yet, and the same item stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The PMOS-input preamplifier sits near 0.3 V while a CMOS delay switches near 0.6 V, so the data
       delay never toggles and half the bits are wrong.
     - serious
     - ``rx_limit`` decides on the preamplifier's differential output and drives the CMOS delay, on
       both the data and the clock wire.
     - PRBS rows; blocks figure ``rx_threshold_err_mv`` (decision threshold against vref, within 5 mV)
     - in place
   * - 2
     - The preamplifier's delay was left out of the clock-to-data match, so the clock reached the
       slicers 55 to 106 ps early.
     - serious
     - Both wires pass identical ``rx_preamp`` and ``rx_limit`` cells, and ``rx_dbuf`` matches
       ``rx_clkbuf`` alone.
     - ``clock_edge_offset`` at every corner; blocks figure ``rx_pad_to_slicer_skew_ps``
     - in place
   * - 3
     - ``cml_div2`` swings only 0.55 V below vdd, which never takes a static gate through its trip
       point, so nothing after it toggles.
     - serious
     - A ``cml2cmos`` on each of the divider's I and Q outputs.
     - PRBS rows; blocks figures ``ck250_freq_mhz`` and ``ck250_duty_pct`` from the transistor chain
     - in place
   * - 4
     - q0 and q1 changed on one ck500 edge but were used on opposite ck1g phases, leaving about 200 ps
       for the spread of the CMOS launch delay.
     - serious
     - The two 4:2 muxes run on ck500 I and Q, so q0 and q1 change 500 ps apart and each has a 700 ps
       window.
     - blocks figures ``handoff_setup_ps`` and ``handoff_hold_ps`` at every corner; PRBS rows
     - in place
   * - 5
     - The I clock buffer drove about 480 fF a side and the Q buffer about 20 fF, so the forwarded
       clock left 44 to 60 ps early.
     - serious
     - The Q buffer is a second ``cml_clkbuf`` with the clock mux, 16 replica mux clock inputs and a
       dummy spine.
     - blocks figure ``launch_offset_err_ps`` (250 ps within 10 ps); ``clock_edge_offset``
     - in place
   * - 6
     - The 40 to 160 mV reference could not reach both edges of the zero-error range, and above the top
       edge the slicer returns all zeros, the lock-up state of PRBS7.
     - serious
     - ``rx_vref`` spans 0 to 0.6 vddq in 7 bits; the checker refuses an all-zero seed and counts seven
       zeros in a row as an error; an error-free top code is an error. An error-free code 0 was an error
       too, until a mismatch sample's offset left code 0 clean (failure note "vref_search: a receiver
       offset leaves code 0 error-free"); code 0 is ground, so it is now taken as the lower edge.
     - logic bench cases ``eye_low_end``, ``eye_whole_range`` and ``all_zero``
     - in place
   * - 7
     - A sequencer state that resets the dividers stops its own clock, so its time-out never fires.
     - serious
     - Dividers are reset only by the external reset, released on ck1g (or ckrx) by ``rst_sync``; the
       logic waits 16 clk125 cycles.
     - the lane's start-up from reset; logic bench cases ``clk125_stopped_in_reset`` and
       ``clk125_stopped_in_search``
     - in place
   * - 8
     - The pull-up was trimmed against the calibrated pull-down, stacking both errors to 14 to 16%.
     - serious
     - Every leg is compared with the off-die resistor in one step, with pin swap and a 7-bit sum.
     - ``driver_pullup_z``, ``driver_pulldown_z``, ``termination_z``; the zcal bench's mismatch rows
       (8 samples)
     - in place: the mismatch rows, and the corner rows on the logic's codes (49.6 to 51.0 ohm in the CI run
       on 9c4943a)
   * - 9
     - A StrongARM comparator at 0.19 to 0.21 V common mode is in weak inversion, so calibration
       decisions are random.
     - serious
     - The comparator is the receiver's own front end, with the swap at the preamplifier inputs.
     - zcal bench figures ``cmp_offset_cm190_mv``, ``cmp_offset_cm210_mv`` and their resolution
     - in place
   * - 10
     - With 80 ps edges the peak-distortion eye at slow is 58 to 84 mV against 80 mV.
     - serious
     - ``tx_predrv`` holds the pad edge at 150 to 200 ps, calibration within 6%, neighbours on the
       victim's UI grid, ground wires beside the clock wire.
     - ``eye_height_slow``, ``model_eye_height_slow``; blocks figure ``tx_pad_edge_ps``
     - in place: 126.7 mV on transistors and 137.3 mV in the model at slow (CI run on 9c4943a)
   * - 11
     - The clock-edge budget left out the duty-cycle error of ``cml2cmos``, ``rx_limit`` and the tree.
     - serious
     - 4 ps each for the three, 44 ps in all against 50 ps.
     - ``clock_edge_offset`` at every corner
     - in place
   * - 12
     - At slow the pull-up's overdrive is 0.4 to 0.55 V, not 0.8 V, and -40 C was not simulated with
       slow devices.
     - moderate
     - rppd on the rail side, switches sized at Vgs = vdd - vddq/2 with Vsb = vddq/2, and the
       slow_cold corner.
     - ``driver_pullup_z`` at slow and slow_cold with the code printed
     - in place: 50.6 and 50.3 ohm at codes 90 and 88
   * - 13
     - A whole run is about 115 CPU minutes, so the 30 minute aim holds on 8 cores only if each bench
       keeps to its budget.
     - moderate
     - Bench costs are budgets; the lane holds 190 simulated bits.
     - the CI wall time recorded in the README
     - in place
   * - R1
     - The receive dividers leave reset apart from the transmit ones, so a word can arrive shifted by
       any number of bits while the self-seeded PRBS7 checker still counts no errors (127 and 16 share
       no factor).
     - serious
     - After the reference search, a framing word whose 16 rotations all differ (0x00FF) is sent and
       ``rx_gearbox`` slips bits until it matches; the logic bench checks mission words from every
       divider phase.
     - logic bench case ``framing`` (16 receive divider phases, mission words unshifted)
     - in place
   * - R2
     - One sequencer cannot reach both dies, and with two sequencers the transmitter may leave PRBS7
       before a late receiver has trained.
     - serious
     - Each die has its own ``zcal`` and sequencer; the transmitter holds PRBS7 until its register port
       is told to proceed after the host reads the receiver's done bit.
     - logic bench cases ``stagger_a_late`` and ``stagger_b_late`` (100 us apart, either order)
     - in place
   * - R3
     - The clock wire's ``rx_preamp`` is referenced to its own mean, so its offset (up to 25 mV at
       3 sigma) stays untrimmed and moves the slicer edges by up to 53 ps at slow.
     - serious
     - A trim code for the clock receiver, set at bring-up so that ckrx and ckrxb average equal, with
       the remaining error in the clock budget.
     - cktrim bench: ``clock_trim_duty`` at every corner and ``clock_trim_duty_mismatch`` over 8
       samples; clockedge bench: ``clock_edge_mismatch``, the receive path's slicer edge with the trim
       searched on each of 8 mismatch samples at slow, against the 28 ps receive share of the clock budget
     - in place: 10.6 to 22.3 ps over the 8 samples; the trim's residual duty error on the lane's clock is
       0.4 to 2.7 ps against the tree's 4 ps share (rows ``lane_ckrx_duty``, CI run on 9c4943a)

Review of the first lane
------------------------

The first transistor lane was reviewed by reading its cells, decks and measurement code and by rerunning
single decks. Each finding below names the figure or row that now shows it gone at every corner. Figures are
from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - At slow the data crossings at the slicer inputs spread over about 440 ps and the odd slicer made
       2 errors in 127 bits. ``rx_limit`` took about 0.4 ns with an 83 ps rise-to-fall difference, and the
       front-end bias moved with the rppd corner.
     - serious
     - ``rx_preamp`` takes its tail from a load replica held at 0.3 vdd; ``rx_limit`` has a wider tail and
       pair, lighter cross loads and larger first inverters; the reference code comes from the logic's
       search at each corner, at the middle of the eye.
     - ``prbs_errors`` at every corner; rxblocks figures ``rx_pattern_jitter_ps`` and
       ``rx_added_jitter_ps`` on PRBS7 through the channel; tail currents printed
     - in place: 0 errors in 137 to 139 bits at every corner; slicer-input jitter 12.9 to 23.7 ps, 8.9 to 16.9 ps added by the front end (CI run on 8f5cb3a)
   * - L2
     - The divided clocks drove one slice and no spine wire, and ``handoff.sp`` used an ideal divider.
     - serious
     - Replica loads of sixteen slices and 340 fF spine wires on ck500 I/Q, ck250, ck500r and ck250r;
       spine drivers in ``cmos_div2`` and the ck500 converters; ``cml_div2`` runs on the inverted Q phase, taken ahead of the Q buffer;
       ck500r is retimed on ckrx in each deserialiser; the hand-off decks run on the transistor chain.
     - rows ``serialiser_setup``, ``serialiser_hold``, ``deserialiser_*`` (at least 150 ps) and
       ``serialiser_bits``, ``deserialiser_bits``
     - in place: serialiser setup 272 ps at slow with the extracted core, every deserialiser margin at least
       242.7 ps (CI run on c6521ee)
   * - L3
     - ``cml_clkbuf`` swung 511 mV at 1 GHz at slow into half the spine, and the ``cml_mux2`` latch
       0.547 V.
     - serious
     - ``cml_clkbuf`` has 110 ohm loads, a 120 um pair and a 320 um tail into the full 340 fF spine;
       the latch swing target is raised.
     - rows ``clkbuf_swing`` and ``mux_latch_swing`` (at least 550 mV)
     - in place: 603 mV and 569 mV at slow
   * - L4
     - The pull-down waited for the last pull-up group, both legs were off for 87 to 90 ps and the pad
       edge was 455 to 460 ps at the slow corners.
     - serious
     - Both legs switch group by group with a NAND interlock in each group, from two tap ladders with
       MOS and MIM capacitors that track the corners.
     - rows ``tx_pad_edge_min``, ``tx_pad_edge_max``, ``tx_leg_overlap``, ``tx_legs_both_off``
     - in place: pad edge 158.8 to 189.2 ps, no both-off time
   * - L5
     - Receive return loss was measured at 0 V only; at the received high level it was 11.4 dB at slow.
     - serious
     - Return loss at every pad (data and clock, both dies) at the low, middle and high levels and both
       driver states, the worst case as the figure; ``rx_term`` puts its rppd on the pad side, so its
       switches keep full gate drive.
     - ``tx_return_loss``, ``rx_return_loss`` and their per-case figures
     - in place: 12.07 dB transmit at fast, 14.11 dB receive
   * - L6
     - ``cml_div2`` tails were in deep triode at slow, and its bias loop sat at its limit.
     - moderate
     - Sense, hold and clock pairs widened from 2 um to 6 um.
     - row ``divider_common_source`` at slow (0.25 to 0.35 V); ``divider_toggle``
     - in place: 0.286 V at slow; 2.5 GHz divided at slow
   * - L7
     - Pad-to-slicer skew was 33 ps at slow against its 20 ps share.
     - moderate
     - The skew is now timed on every crossing of a PRBS7 through the channel, against the clock wire's
       own pad crossings, and the preamplifiers share the new bias.
     - row ``rx_pad_to_slicer_skew`` (at most 20 ps)
     - in place: 4.8 to 7.6 ps (CI run on 8f5cb3a)
   * - L8
     - The lane's supplies were ideal, both dies shared one ground, and the neighbours had no pads or
       terminations.
     - moderate
     - Each rail has bumps, package plane, package capacitor, balls and a grid strap; each die its own
       ground; vddq carries the other fifteen drivers' legs; the neighbours have pads and terminations.
       The vddq ring this showed is damped by ``decap_vddq`` (MIM with series rppd) and 32 transmit bumps.
     - lane figures ``*_noise_mv``; ``prbs_errors``, ``eye_height_slow`` and ``clock_edge_offset`` on
       the packaged lane
     - in place: vddq noise 72 to 86 mV and transmit ground bounce 7.5 to 8.3 mV peak to peak; clock edge 18.1 to 24.9 ps (CI run on 8f5cb3a)
   * - L9
     - ``clock_offset_ps`` was a mean against a circular centre, not the worst edge.
     - moderate
     - The figure is the largest distance of any slicer edge from the centre of the widest opening.
     - ``clock_edge_offset``; tests of ``skew.worst_clock_offset`` in both orders
     - in place
   * - L10
     - The lane measurement and its supply map had no tests, and nothing showed what kind models leaves
       to the project.
     - moderate
     - Tests of ``measure_lane``, the window, the bit order and the supply map, of the corners in the
       header, of cells free of ideal elements, and of every listed cell in its benches.
     - ``tests/test_lane.py``, ``tests/test_netlists.py``, ``tests/test_corners.py``
     - in place
   * - L11
     - Supplies were read by corner name, some figures were constants, the datasheet stamped the wrong
       commit, and the README quoted 4.0 GHz for the divider.
     - moderate
     - Supplies and parameters come from signoff's environment; constants are no longer printed; each
       bench prints its source commit, which the datasheet quotes.
     - ``tests/test_corners.py``, ``tests/test_datasheet.py``
     - in place
   * - L12
     - The blocks bench ran some twenty decks in a row and the lane took 6 to 9 CPU minutes.
     - moderate
     - Block decks split over ``blocks``, ``txblocks`` and ``rxblocks``, which signoff runs side by side;
       the lane runs on KLU with sine clocks, B bit sources that set no breakpoints and a shorter launch
       deck; tests run on pytest-xdist workers.
     - the CI wall time in the README; lane figure ``lane_cpu_s``
     - partly: CI took 1723 and 1810 s (CI runs on 54b427b and 0e179f8), and the lane on the extracted core
       568 to 688 CPU seconds a corner over the CI runs on c6521ee and 54b427b against 360, every ngspice run
       counted (pending ``lane-cpu-time``)


Review of the trained lane and the drawn core
---------------------------------------------

The lane at commit 06317ce (logic, model, calibration at every corner, the drawn core signed off on its own) was
reviewed by reading its RTL, cells, layout scripts, decks and measurement code, by rerunning single benches and
by recounting the figures of a CI run with separate scripts. Rows marked open have no cover yet, and each says
which piece of work will carry it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - Both roles go through the clock receiver's trim, which exists only on the receive die, so the transmit
       die never finishes its bring-up; the logic bench hides it with a forwarded clock into the transmit die.
     - serious
     - Sequencer by role, trim only once the forwarded clock runs, bench clocks as in the link.
     - logic bench cases ``tx_receive_clock_idle``, ``forward_late_b_first``, ``forward_late_a_first`` and
       ``forward_stop_in_search``; die A of the bench has no receive clock and no trim table
     - in place: the transmit die reaches send PRBS7 with its receive clock idle and never trims; the receive
       die released 100 us early waits for the forwarded clock that starts at 50 us and trains; a 10 us stop
       of the forwarded clock in the reference search ends in ERROR 0x85 with safe codes (logic bench, CI run
       on 1fd1513)
   * - T2
     - A raw comparator output stuck at one level gives runs of 63 and 0, whose sum looks plausible, and no
       case of the logic bench sees it.
     - serious
     - Stuck-at cases for each leg and the trim, and a planted stuck flag on the sum that must fail.
     - logic bench cases ``stuck_*`` (20); ``tests/test_logic_fault.py`` with
       ``tests/faults/zcal_stuck_sum.patch``
     - in place: each leg stuck at 0 and at 1 in swap state 0, 1 and both, and the trim stuck at 0 and at 1,
       ends in the error state with cause 2 and safe codes; the planted stuck flag on the sum lets the 18 leg
       cases reach mission, so the bench fails on it (logic bench, CI run on 1fd1513)
   * - T3
     - The lane's trim code comes from a constant step on the data front end's duty error; ckrx carries 8.5
       to 13 ps of duty and spacing error at three corners against the tree's 4 ps share.
     - serious
     - Trim table from the clock path at each corner; ckrx duty and ckrxb spacing printed by the lane.
     - rows ``lane_ckrx_duty`` and ``lane_ckrxb_spacing``; the model's trim table from the clock path
       (``model/clock_path.py``, ``doc/cktrim.md``)
     - in place: ckrx duty error 1.8, 1.5, 0.3 and 1.3 ps and ckrxb spacing error 2.1, 1.6, 0.8 and
       1.6 ps at trim codes 15, 14, 15 and 16 (typical, slow, slow_cold, fast; extracted lane, CI run on
       1fd1513), against 4 ps
   * - T4
     - The extracted lane's operating point was not found at typical and slow_cold, nor the launch deck's at
       slow, so the lane's configuration kept the schematics of the three drawn cells.
     - serious
     - Every deck on extracted cells whose operating point fails starts again from the operating point of the
       same deck on the schematics, mapped by name onto the extracted nets (``spice.run_started``); the lane
       starts that way first. The ideal-resistor start covers every rppd, multiplied ones included. The three
       drawn cells have their layout in ``signoff/lane.toml``.
     - every row of ``signoff/lane.toml`` on the extracted core; ``tests/test_lane_start.py``
     - in place: 0 errors in 131 to 137 bits at every corner on the extracted core, eye 124.7 to 138.9 mV, clock
       edge 24.9 to 30.7 ps (CI run on c6521ee)
   * - T5
     - The divider row counts crossings that a divider out of lock can also give, and loads the divider with
       an input stage on an ideal tail.
     - serious
     - Period check on every output period, real ``cml2cmos`` loads.
     - ``divider_toggle_extracted`` and ``divider_toggle`` through ``benches/divider.py``;
       ``tests/test_divider.py`` (0.5 f passes, 0.45 f and 0.55 f fail)
     - in place: every I and Q period of the counted window within 5% of two input periods, on the real
       converters; 3.0, 2.5, 3.0 and 3.5 GHz (typical, slow, slow_cold, fast) (extracted, CI run on 5e671f5), against 1.5 GHz
       (``doc/failures/divider-row-crossing-count.md``)
   * - T6
     - The eye height is the largest opening at any level, not the opening about the logic's reference.
     - moderate
     - Print the margin about vref beside the eye.
     - lane figure ``eye_margin_vref_mv``; tests in ``tests/test_eye.py``
     - in place: 61.2, 59.5, 58.7 and 63.9 mV about vref against eye heights of 134.4, 126.8, 126.1 and
       140.6 mV (extracted, CI run on 5e671f5), in the README's table beside the
       eye height
   * - T7
     - The lane's 25 ps maximum step with ``trtol=25`` gives a 94 ps clock edge about four points.
     - moderate
     - One lane at 5 ps and the default ``trtol`` at typical and slow, compared with CI.
     - ``doc/lane_checks.md``; ``LANE_MAX_STEP`` in ``benches/lane_deck.py``
     - in place: at 5 ps every figure moved by less than a tenth of its margin except the ckrx duty error
       (0.76 ps at typical against 0.23 ps), so the lane now runs at a 10 ps cap, which reads it within
       0.08 ps of the 5 ps run (runs on a4b233c)
   * - T8
     - ``model_cal_time_us`` counts the impedance legs only.
     - moderate
     - Print the whole receive bring-up time on the model.
     - blocks figures ``model_cal_time_us`` and ``model_zcal_time_us``
     - in place: the whole receive bring-up on the model, the three legs, the clock check, the trim and the
       reference search, 49.20 us at every corner, the legs alone 4.52 us (logic bench and blocks bench, CI
       run on 1fd1513)
   * - T9
     - The clock spine carries no coupling between its phases.
     - moderate
     - Coupling from the drawn pitch of the TopMetal1 strips in the decks.
     - ``cc_spine_*`` in the lane, handoff, clock buffer, divider and ``cml_div2`` decks; ``doc/layout.md``
     - in place: 0.069 fF/um between the strips from an extraction of a drawn spine piece (0.074 from a
       field solution of the kit's stack), 64 fF over 0.85 mm at the high-capacitance rules
   * - T10
     - The clock buffer's input pair drains carry 0.36 mA average through one Via1 cut and a 0.26 um Metal1
       stripe, at the kit's limits.
     - moderate
     - A current-density table of the drawn cells, and more cuts and width where they fall short.
     - ``doc/layout.md`` (section Current density, ``design/em_currents.py`` and its tests); DRC and LVS of
       ``signoff/cml_core.toml``
     - in place: every wire and cut of the three drawn cells within the kit's limits halved for 125 C at the
       fast corner's currents, lowest margins 1.11 (clock buffer), 1.12 (mux) and 1.24 (divider); the mux's
       and divider's tails, which were over the limit at 105 C, were redrawn too; IR drop of the 6 mA paths
       by hand; DRC and LVS pass (CI run on 5e671f5)
   * - T11
     - The model's committed tables and the code tables of the documents are from older cells, and the
       clockedge bench takes its codes from the committed summaries.
     - moderate
     - Regenerate the tables; every bench takes its codes from its own run's logic.
     - ``make model-tables``; clockedge and cktrim benches
     - in place: tables of every corner regenerated from the cells of this commit, whose summaries name it;
       the clockedge bench runs the logic on its own run's model, and the cktrim bench searches its own
       table; the code tables of ``doc/model.md`` and ``doc/logic.md`` quote their runs
   * - T12
     - The receive gearbox captures clk250r data on clk125r, which is divided from clk250r on the same edge.
     - moderate
     - Retime on the other edge, or a generated clock in the flow's constraints.
     - ``rx_gearbox``; logic bench case ``framing``
     - in place: the two bytes are loaded on the falling edge of clk250r, half a cycle before clk125r captures
       them, and all 16 receive divider phases still frame (logic bench)
   * - T13
     - The host window is one 1.05 ms time-out, and dies released further apart end in an error that only a
       reset clears.
     - moderate
     - State the host order and window, and test a case at the window.
     - logic bench cases ``host_window_inside`` and ``host_window_outside``; ``doc/logic.md`` and the
       datasheet's bring-up section
     - in place: the window is 1003.9 us with the transmit die released first and 1049.2 us with the receive
       die first; dies 1000 us apart reach mission and 1005 us apart end in ERROR 0x51 with safe codes
       (logic bench)
   * - T14
     - The other fifteen transmit slices draw no core current on vdd_tx.
     - moderate
     - Replicas with ``mult`` in the lane.
     - ``fslices`` and ``decap_vdd`` in the lane deck; lane figures ``vdd_txd_noise_mv`` and
       ``vdd_txc_noise_mv``; ``doc/lane_checks.md``
     - in place: the data slice's cell current is drawn fifteen times more on the other wires' branch (ngspice
       passes an instance's ``mult`` into the subcircuits below, which fails for the driver, so a current
       source stands for the replicas). The core rail then rang near 0.9 GHz (69.5 and 105 mV at typical
       and fast) and is now damped by ``decap_vdd`` (``doc/failures/lane-core-rail-resonance.md``):
       vdd_txd noise 39.7, 29.8, 30.6 and 52.6 mV peak to peak, clock edge 28.9, 24.4, 16.9
       and 25.6 ps (CI run on 5e671f5). The supply noise costs 8.3 mV of eye height, 7.4 mV of
       margin about vref and 12.6 ps of clock edge at typical against ideal rails (runs on a4b233c)
   * - T15
     - Documents quote runs other than the one named.
     - moderate
     - Every figure names its run.
     - README, datasheet, ``doc/layout.md``, ``signoff/pending``
     - in place: the README and the datasheet quote the CI run on 5e671f5, ``doc/layout.md`` names the run
       of each table, and the lane CPU row quotes its range over the runs it names. CI runs the two
       configurations side by side and took 1644 s on 5e671f5 and 2183 s on 25b60bb, the same benches on a
       slower host, so the 30-minute aim is not held on every host


Review of the lane on the drawn core and the two-die bring-up
-------------------------------------------------------------

The lane at commit fa852e1 (the extracted core in the lane, both dies brought up by role, the trim table from the
clock path, the transmit bus current and damped core rail, the divider checked period by period) was reviewed by
reading its RTL, cells, layout scripts, decks and measurement code, by rerunning single benches and decks, by a
second two-die logic bench with independent oscillators, and by recounting the figures of a clean-clone CI run.
The architecture's reference search and clock edge budget were then amended (D1 to D5) and the amendment read
once more. Each row names the case, the fix and the run or case that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E1
     - The receive die carries one slice's current. With the other fifteen slices drawn on its rails, the
       slicer clock edge is 55.4 ps at typical and 59.3 ps at fast against 50 ps, and vdd_rxc rings 116 mV
       peak to peak near 0.64 GHz on two bumps and undamped MIM.
     - serious
     - The other fifteen receive slices' cell current is drawn fifteen times more on their branch of vdd_rx,
       the receive die has the bumps of sixteen slices and damped ``decap_vdd`` on its core rail
       (``doc/failures/lane-receive-rail-resonance.md``), and the lane prints the receive rails' noise beside
       the transmit rails'.
     - ``clock_edge_offset`` at every corner on the extracted core; lane figures ``vdd_rxd_noise_mv``,
       ``vdd_rxc_noise_mv``, ``vss_rx_noise_mv``; ``tests/test_receive_bus.py``; ``doc/lane_checks.md``
     - in place: 0 errors at every corner, the slicer clock edge 25.5, 20.7, 17.2 and 22.3 ps (typical,
       slow, slow_cold, fast), the receive core rail's noise at the data slice 63.4, 51.8, 52.6 and 80.4 mV peak
       to peak, the bus's own switching with no ring (extracted core, CI run on ae3f997); the case reproduced at
       55.9 ps on 492902c
   * - E2
     - An error-free code 0 lets any receiver offset train: an eye moved 75 codes down trains at vref 0 on a
       run of 2 codes, with the threshold 1.8 mV from the eye's top.
     - serious
     - Every wire's run must be at least 35 codes wide (the 80 mV eye at 1.85 mV a code, 43 codes, less 4
       codes at each edge for noisy decisions); a narrower run ends in the error state with cause 6 after
       one repeat (``doc/failures/vref_search-narrow-and-split-runs.md``).
     - logic bench cases ``eye_down_14``, ``eye_down_45``, ``eye_down_70``, ``eye_down_75``,
       ``eye_narrow_40``; ``tests/test_logic_search_fault.py`` with ``tests/faults/vref_width_any.patch``
     - in place: the eye 14 codes down trains at 31; 45, 70 and 75 codes down and the 20-code eye at code 40
       end in cause 6 with safe codes after the repeat (logic bench, 60 cases, 0 failures, on a6309c9 and in
       the closing CI run)
   * - E3
     - The spine's strips couple over half its length and the fifteen mux loads carry no wiring, so the clock
       buffer's swing at slow falls from 582 mV to between 543 and 560 mV when the spine is loaded as drawn.
     - serious
     - 71 fF between the strips (0.075 fF/um over 1.7 mm less the muxes' own strips) and the extracted
       mux's clock wiring in every replica, in the lane, hand-off, unit and divider decks; the clock buffer
       takes 1.5 times the current into 73 ohm loads, redrawn at 96 by 45.5 um with Metal1 to Metal5 rails
       (``doc/failures/cml_clkbuf-spine-loaded-as-drawn.md``).
     - ``clkbuf_swing`` at every corner on the extracted cells; ``tests/test_deck_wire_loads.py``; DRC and
       LVS of ``signoff/cml_core.toml``
     - in place: ``clkbuf_swing`` 651.9, 602.3, 612.4 and 696.9 mV (typical, slow, slow_cold, fast;
       extracted, CI run on ae3f997), at least 580 mV at slow and slow_cold; DRC 0 and the LVS match of the
       redrawn cell in the same run's SIGNOFF PASS of the drawn core
   * - E4
     - The divider check passes outputs at 0.48 to 0.525 f and an output of 1 uV, because it judges each
       period alone.
     - moderate
     - Every rising crossing against a grid of two input periods from the first one, a least swing in every
       period, and the converters' ck500 I and Q judged the same way
       (``doc/failures/divider-lock-and-converters.md``).
     - ``divider_toggle`` and ``divider_toggle_extracted``; ``tests/test_divider.py`` (0.48, 0.49, 0.51, 0.52 f
       and 1 uV fail)
     - in place: the divider and its converters lock to 2.5, 2.0, 2.0 and 3.5 GHz (typical, slow,
       slow_cold, fast; extracted, drawn core's divider bench, CI run on ae3f997), against 1.5 GHz; the ck500
       converters on their spines set the limit where it fell
   * - E5
     - The current table has no rail rows for the clock buffer and adds the layers' limits, where current
       divides by sheet conductance; the buffer's Metal1 rail reaches 0.86 of its limit fed from one end.
     - moderate
     - Rail rows for every drawn cell with current shared by sheet conductance; the redrawn buffer's rails
       are 5 um on Metal1 to Metal5.
     - ``design/em_currents.py`` and ``tests/test_em_currents.py``; ``doc/layout.md``
     - in place: every row within the kit's limits halved for 125 C at the fast corner's currents; the
       clock buffer's rails 1.28 at 11.7 mA, the mux's 1.06, the divider's 2.10 (``design/em_currents.py
       --corner fast`` on 041bb8b)
   * - E6
     - A 10 us stop of the transmit die's clock during the sweep splits the run, and the search trains on one
       part, 26 mV off centre.
     - moderate
     - Runs under 4 codes are ignored and the edges come from the longest run; each wire is measured again 4
       codes beyond both ends, and a clean code there, a second run of 4 codes or more, or a narrow run
       repeats the sweep once, after which the result stands or ends in cause 6 or 7.
     - logic bench cases ``tx_stop_0us``, ``tx_stop_5us``, ``tx_stop_15us``, ``tx_stop_17us``,
       ``tx_stop_12us_eye_down_14``, ``edge_noise``; ``tests/faults/vref_no_recheck.patch``
     - in place: each stop repeats the sweep and trains at the centre (39, or 31 on the moved eye); one clean
       code two codes beyond each edge trains at the main run's centre without a repeat (logic bench)
   * - E7
     - CI costs 15,566 CPU s, which two cores cannot finish in two hours once the flow is added.
     - moderate
     - Profile of every bench and of a lane time step (``doc/ci_cost.md``); the drawn cells' parallel
       fingers simulated as one device each, exactly; one calibration a corner for the block decks; the
       launch deck and the receive timing taken from the lane; unit decks' step caps where every row's
       figure stays within a tenth of its margin.
     - the CPU time of the closing CI run in the README and ``doc/ci_cost.md``; ``lane-cpu-time`` in
       ``signoff/pending``
     - in place: the CI run on ae3f997 took 7,353 CPU s (user and system of ``bash .ci/run``,
       ``/usr/bin/time -v``) and 1085 s of wall time on 8 cores, against 9,000 s; the lane's 604 to 712 CPU s a
       corner stays pending against its 6-minute budget
   * - E8
     - The logic bench clocks die B from die A's oscillator.
     - minor
     - Die B has its own oscillator, 200 ppm slow by default.
     - logic bench cases ``stagger_*`` and ``oscillator_fast_b_late``, ``oscillator_fast_a_late`` (200 ppm
       fast)
     - in place: both reset orders reach mission with either offset (logic bench)
   * - E9
     - The error register reads 0x12 for an open resistor, a shorted one and a stuck comparator alike.
     - minor
     - Register RUNS (0x07) holds the straight and swapped runs of the last leg searched.
     - logic bench cases ``cal_open``, ``cal_short`` and ``stuck_*``
     - in place: open reads 0 and 0, shorted 63 and 63, each stuck case its own pair (logic bench)
   * - E10
     - A receive die whose clk125 stops for good freezes mid-search with its reference codes at the sweep code.
     - minor
     - A monitor in the forwarded clock's domain forces every reference code to 64 once clk125 has run and
       stops, and a clk125 that runs again ends in the error state with cause 8.
     - logic bench cases ``clk125_rx_stopped_vref_safe`` and ``clk125_rx_stall``
     - in place: all 16 reference codes read 64 after the stop; a 10 us stall ends in cause 8 with safe codes
       (logic bench). The trim code is not forced
   * - E11
     - The model tables' note names two older commits while every summary names cells of 1111b0f.
     - minor
     - The note says that the tables were made from the cells of 1111b0f.
     - ``model/tables/README.md``
     - in place
   * - E12
     - The step record says that the cap decides and not ``trtol``, while its table shows ``trtol`` alone
       moving the duty error by 0.86 ps, and the 10 ps cap was checked at typical only.
     - minor
     - The record claims only what its table shows, and the pair of a 10 ps cap with ``trtol=25`` and a
       5 ps cap with ``trtol=7`` was run at slow.
     - ``doc/lane_checks.md``, section Time step
     - in place: at slow on fa852e1 every figure moved by less than a tenth of its margin, the ckrx duty
       error by 0.08 ps against 0.22 ps
   * - D1
     - With 2 mV rms of noise at the edges, repeating every sweep that shows more than one run would end 42%
       of healthy dies in error.
     - serious
     - Runs under 4 codes are ignored and the edges come from the longest run.
     - logic bench case ``edge_noise``
     - in place: trains at the main run's centre, no repeat (logic bench)
   * - D2
     - A 10 us stop that covers one end of the run leaves one shorter run, so nothing repeats.
     - serious
     - Each wire is measured again 4 codes beyond both ends of its run, and a clean result repeats the sweep.
     - logic bench cases ``tx_stop_0us`` and ``tx_stop_17us``, and ``tx_stop_12us_eye_down_14``
     - in place: each repeats and trains at the centre (logic bench)
   * - D3
     - A width test at code 0 alone leaves a 2-code run elsewhere trainable, and a 70 mV eye refused or
       trained by the sign of its offset.
     - serious
     - Every chosen run must reach the 80 mV eye less 4 codes at each edge, at any position.
     - logic bench cases ``eye_narrow_40``, ``eye_down_45``, ``eye_down_70``, ``eye_down_75`` and
       ``eye_down_14``
     - in place, as E2
   * - D4
     - The clock edge budget has no line for the supplies, and mismatch is judged only on quiet rails.
     - serious
     - A line for each die's rails in the budget; the project's row ``lane_clock_edge_mismatch`` holds the
       lane's clock edge at slow, with the whole bus on both dies, to 50 ps less the receive path's mismatch
       spread (the worst of the clockedge bench's 8 samples, 22.3 ps, less its run without mismatch,
       12.9 ps), 40.6 ps.
     - ``lane_clock_edge_mismatch``; ``doc/lane_checks.md`` and ``doc/cktrim.md``
     - in place: the lane's clock edge at slow is 20.7 ps against 40.6 ps (extracted core, CI run on
       ae3f997); against ideal rails at typical the transmit rails cost 12.6 ps (a4b233c) and the damped receive
       rails moved the edge 1.2 ps toward the centre (a871dfd and 4695356)
   * - D5
     - A repeated sweep adds 44.1 us to the receive die's bring-up, so the transmit-first host window
       shrinks.
     - moderate
     - The window is stated from a bring-up with the repeat: 958.4 us with the transmit die released first,
       1049.2 us with the receive die first.
     - logic bench cases ``host_window_inside`` and ``host_window_outside``, run with a split first sweep;
       ``doc/logic.md`` and the datasheet's bring-up section
     - in place: 955 us apart reaches mission after a repeated search, 960 us apart ends in a time-out
       (logic bench)
   * - S1
     - The datasheet's impedance rows name no point, and the held calibration and the lane's supply network go
       unstated.
     - moderate
     - Chords at vddq/2 and vddq/4, codes held from reset, the network listed.
     - datasheet sections Transmitter, Bring-up and Supplies
     - in place
   * - S2
     - The kit's deck, as signoff runs it, passes 13 M2.e and 6 LU.b misses in cml_clkbuf and 2 M3.e misses in
       cml_mux2.
     - serious
     - Wide plates 0.24 um apart, a row of substrate ties under the clock buffer's input pair, and the project's
       own check of the wide-line space rules and LU.b.
     - ``tests/test_layout_rules.py`` (``layout/rules.py`` on each drawn cell); ``doc/layout.md``, section Design
       rules
     - in place: no misses in the three cells
