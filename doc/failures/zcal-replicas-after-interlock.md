# zcal replicas after the driver's interlock and the termination's new switches

Once the driver switched its legs group by group through a NAND interlock, and the termination moved its code
switches to the ground side, the zcal bench stopped calibrating. At typical the pull-down search ended at code
22 (60.3 ohm on the driver deck) and the termination's first search never left code 0, so the logic ended in
its error state on half of the mismatch samples and at three of four corners (whole `signoff run`, zcal bench).

Two things had changed under the replicas. The interlock holds its last state while both commands are low, so
an idle driver replica no longer turned both legs off: the pull-down replica stayed on through the other steps.
The termination's code switches now take their gates straight from the code bits, so its segments loaded the
shared replica node during the pull-down step whatever its enable did.

Each driver replica now takes its gate supply (the vdd pin of `tx_driver`, which only supplies gates) from its
own enable, so an idle replica has both legs off, and the termination's code reaches its switches through an
AND with its enable. The zcal bench then gave codes 46, 44 and 48 and 50.14, 50.00 and 50.46 ohm at typical
(`signoff sim signoff/lane.toml zcal --corner typical --samples 0`, schematic).
