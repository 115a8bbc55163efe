# cml_div2: reset switch left the slave metastable

The first reset pulled q_p to vss through a 2 um NMOS switch. While the switch was on, the slave's
tail current had nowhere to flow in the hold phase, so its tail node collapsed, and when rst fell
during ckp high both slave outputs rose together to about 0.88 V and the latch resolved late and
in no known direction. The fix steers the slave's tail current into q_p through a 4 um device
(gate rst) that sits beside the clock pair, so q_p stays at its normal low level in both clock
phases and the hold pair keeps the state when rst falls.

The failure was seen in a scratch transient of cml_div2 at 1.5 GHz, typical corner, with rst
falling 70 ps into a ckp high phase (q_p and q_n both near 0.88 V 50 ps after release).
