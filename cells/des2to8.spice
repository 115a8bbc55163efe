* Two-to-eight deserialiser
.subckt des2to8 de do ckrx ck500r ck250r rst q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* buffer the clocks
* The input stages match des_ckload, which stands in for the 15 other wires. ck500r needs
* one phase only, so its second stage is left out.
xrxnp rxn ckrx vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input stage kept near 2 fF, it is one of 16 loads on ckrx
xrxnn rxn ckrx vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2:1 for a mid trip point
xrxpp rxp rxn vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ five latches of clock gates
xrxpn rxp rxn vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 2:1
x5np c5n ck500r vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same input stage as ckrx
x5nn c5n ck500r vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2:1
x2np c2n ck250r vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 20 latches of clock gates and the next stage
x2nn c2n ck250r vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 2:1
x2pp c2p c2n vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ about fan-out 4 into 20 latches
x2pn c2p c2n vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 2:1

* retime the slicer outputs
* de is taken as ckrx falls and do as ckrx rises, each half a period from its own change.
* o0 takes do again as ckrx falls, so the pair (o0, e0) changes just after each ckrx rise
* as (do, de) with do the older bit.
xe0 de rxp rxn e0 vdd vss des2to8_latch
xo1 do rxn rxp o1 vdd vss des2to8_latch
xo0 o1 rxp rxn o0 vdd vss des2to8_latch

* retime ck500r on ckrx rising
* ck500r comes off a spine 400 to 500 ps after ckrx rises at slow, too late for the ckrx low
* phase that the window below uses, so each slice takes it on the next ckrx rise instead.
* c5r is ck500r as it stood at that rise and stays put for a whole ckrx period.
xc5a c5n rxn rxp c5m vdd vss des2to8_latch
xc5b c5m rxp rxn c5b vdd vss des2to8_latch
xc5p c5r c5b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ one NAND input
xc5n c5r c5b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2:1

* hold every second pair while ckrx is low and c5r is high
* The pair stage is closed in that window, and the window ends one NAND delay after ckrx
* rises, before o0 and e0 can move and before c5r changes.
xwnp wb rxn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ NAND pull-up
xwcp wb c5r vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ NAND pull-up
xwnn wb rxn wm vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two-high stack
xwcn wm c5r vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two-high stack
xwip w wb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two transmission gates
xwin w wb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2:1
xho o0 w wb ho vdd vss des2to8_latch
xhe e0 w wb he vdd vss des2to8_latch

* hold the older half-word from ck250r rising
* ck250r edges come 0.4 to 0.8 ns after a ckrx rise, where (ho, he) holds the previous pair
* and (o0, e0) the current one, so the two pairs are consecutive bits.
xr0 ho c2n c2p r0 vdd vss des2to8_latch
xr1 he c2n c2p r1 vdd vss des2to8_latch
xr2 o0 c2n c2p r2 vdd vss des2to8_latch
xr3 e0 c2n c2p r3 vdd vss des2to8_latch

* take the whole word as ck250r falls
xs0 r0 c2p c2n s0 vdd vss des2to8_latch
xs1 r1 c2p c2n s1 vdd vss des2to8_latch
xs2 r2 c2p c2n s2 vdd vss des2to8_latch
xs3 r3 c2p c2n s3 vdd vss des2to8_latch
xs4 ho c2p c2n s4 vdd vss des2to8_latch
xs5 he c2p c2n s5 vdd vss des2to8_latch
xs6 o0 c2p c2n s6 vdd vss des2to8_latch
xs7 e0 c2p c2n s7 vdd vss des2to8_latch

* restore the polarity of half the bits
* The older half passes one latch more than the newer half, and the held pair one latch
* more than the current pair, so these four bits arrive inverted.
xi1p t1 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ one transmission gate
xi1n t1 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2:1
xi2p t2 s2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ one transmission gate
xi2n t2 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2:1
xi4p t4 s4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ one transmission gate
xi4n t4 s4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2:1
xi7p t7 s7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ one transmission gate
xi7n t7 s7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2:1

* output register, open while ck250r is low, cleared by rst
xq0 s0 c2n c2p rst q0 vdd vss des2to8_outlatch
xq1 t1 c2n c2p rst q1 vdd vss des2to8_outlatch
xq2 t2 c2n c2p rst q2 vdd vss des2to8_outlatch
xq3 s3 c2n c2p rst q3 vdd vss des2to8_outlatch
xq4 t4 c2n c2p rst q4 vdd vss des2to8_outlatch
xq5 s5 c2n c2p rst q5 vdd vss des2to8_outlatch
xq6 s6 c2n c2p rst q6 vdd vss des2to8_outlatch
xq7 t7 c2n c2p rst q7 vdd vss des2to8_outlatch
.ends des2to8

.subckt des2to8_latch d en enb q vdd vss
* open while en is high, q is the inverse of d
xtn d en n1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ transmission gate
xtp d enb n1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ transmission gate
xip q n1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ up to two transmission gates and 20 um of wire
xin q n1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2:1
xkp n1 q vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, about ten times weaker than the write path
xkn n1 q vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
.ends des2to8_latch

.subckt des2to8_outlatch d en enb rst q vdd vss
* open while en is high, q is the inverse of d and low while rst is high
xtn d en n1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ transmission gate
xtp d enb n1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ transmission gate
xna q n1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 50 um of word wire and a gearbox flop input
xnb q rst vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ clear
xpa qm rst vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ two-high stack, three times the NMOS
xpb q n1 qm vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ two-high stack
xkp n1 q vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
xkn n1 q vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
.ends des2to8_outlatch
