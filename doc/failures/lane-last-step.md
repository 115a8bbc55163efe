# Lane: the transient's last step at slow

## Case

In the clean-clone CI runs on bf9ab2e and b28e463 the slow lane's transient stopped with `Timestep too small;
time = 9.3045e-08, timestep = 1.25e-23: trouble with node "vddq_tx_ball"`, and ngspice exited 1. The deck's stop
time is 93.045 ns, so the transient had reached its end, and `lane.txt` held every point up to it. The bench
counted the exit as a failed lane, so every slow row of the lane gave no value in the first run. The second run,
with a rerun at half the largest step, spent about 1,000 CPU s more on the same deck. The other three corners and
the same deck before the merged fingers and the redrawn clock buffer ended normally.

## Cause

ngspice shrank the step that should have landed on the stop time to 1e-23 s, below its smallest step. The node
that it names is the package ball of the transmit driver rail, an inductor's node that carries no event at that
instant. Why the last step collapsed inside ngspice was not traced further.

## Fix

`benches/lane.py` (`after_step_too_small`) reads the time at which ngspice stopped. A transient that stopped
within one output step (1 ps) of its stop time and wrote its waveform up to it is complete, and the lane measures
it as it is, saying so in the log. A transient that stopped earlier runs once more at half its largest step,
which only tightens it, and any other failure still fails the bench. `tests/test_lane_start.py` covers the three
cases.
