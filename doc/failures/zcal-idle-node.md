# zcal: idle replica node floated in the pull-up step

In the pull-up step the mirror is off and both the pull-down and the termination replica are
disabled, so the shared node replica was held by nothing but leakage. The DC sweep of the pull-up
segments fell back to dynamic gmin stepping 14 times in 128 points and ran for more than a minute
(typical corner, schematic). An NMOS with its gate on the pull-up select now grounds the node in
that step. The same 128 points then converged with one gmin stepping, at the first point, in 5 s.
