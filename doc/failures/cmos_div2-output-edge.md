# cmos_div2: output gate sized down for delay

To keep the old 283 ps delay, the output NOR was first cut to 1 um and 3 um with small clock and slave gates (242 ps at typical). Under the receive load of ck250r (des2to8, 15 des_ckload replicas, the next divider and 40 fF of wire) that gave a 487 ps fall from 90% to 10%, and des2to8 outputs then changed 449 ps after ck250r fell. The output NOR is back at 2 um and 6 um, which leaves the delay at about 206 ps at typical. The transmit hand-off still passes, with 322 ps of hold at the fast corner.

Shown by benches/des2to8.sp at the typical corner (des2to8_ck250r_fall_to_q_ps = 449, then 385) and benches/handoff.sp at typical and fast.
