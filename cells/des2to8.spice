* Two-to-eight deserialiser
.subckt des2to8 de do ckrx ck500r ck250r rst q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* buffer the clocks
xrxnp rxn ckrx vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input stage kept near 2 fF, it is one of 16 loads on ckrx
xrxnn rxn ckrx vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2:1 for a mid trip point
xrxpp rxp rxn vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ about fan-out 3 into 3 flops of clock gates
xrxpn rxp rxn vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 2:1
x5np c5n ck500r vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same input stage as ckrx
x5nn c5n ck500r vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2:1
x5pp c5p c5n vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ about fan-out 4 into 6 flops
x5pn c5p c5n vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 2:1
x2np c2n ck250r vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ drives 12 flops and the next stage
x2nn c2n ck250r vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 2:1
x2pp c2p c2n vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ about fan-out 4 into 12 flops
x2pn c2p c2n vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 2:1
xrstp rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, 8 reset gates
xrstn rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static

* retime the slicer outputs
* de is taken on ckrx falling and do on ckrx rising, each half a period from its own change.
* o1 then moves to ckrx falling, so each pair leaves as (do, de) with do the older bit.
xe0 de rxn rxp e0 vdd vss des2to8_flop
xo1 do rxp rxn o1 vdd vss des2to8_flop
xo0 o1 rxn rxp o0 vdd vss des2to8_flop

* split pairs on ck500r
xpe e0 c5p c5n pe vdd vss des2to8_flop
xpo o0 c5p c5n po vdd vss des2to8_flop
xqe e0 c5n c5p qe vdd vss des2to8_flop
xqo o0 c5n c5p qo vdd vss des2to8_flop
xpe2 pe c5n c5p pe2 vdd vss des2to8_flop
xpo2 po c5n c5p po2 vdd vss des2to8_flop

* hold the older half-word on ck250r rising
xr0 po2 c2p c2n r0 vdd vss des2to8_flop
xr1 pe2 c2p c2n r1 vdd vss des2to8_flop
xr2 qo c2p c2n r2 vdd vss des2to8_flop
xr3 qe c2p c2n r3 vdd vss des2to8_flop

* load the word on ck250r falling
xq0 r0 c2n c2p rstb q0 vdd vss des2to8_flopr
xq1 r1 c2n c2p rstb q1 vdd vss des2to8_flopr
xq2 r2 c2n c2p rstb q2 vdd vss des2to8_flopr
xq3 r3 c2n c2p rstb q3 vdd vss des2to8_flopr
xq4 po2 c2n c2p rstb q4 vdd vss des2to8_flopr
xq5 pe2 c2n c2p rstb q5 vdd vss des2to8_flopr
xq6 qo c2n c2p rstb q6 vdd vss des2to8_flopr
xq7 qe c2n c2p rstb q7 vdd vss des2to8_flopr
.ends

.subckt des2to8_flop d cp cn q vdd vss

* buffer the input
xdp db d vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small input, about 1 fF on the slicer output
xdn db d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum useful width

* master, open while cp is low
xmtn db cn m1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ transmission gate
xmtp db cp m1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ transmission gate
xmip m2 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2:1
xmin m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum useful width
xmfp m3 m2 vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ keeper, loses to the input gate
xmfn m3 m2 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ keeper
xmkn m3 cp m1 vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ keeper gate
xmkp m3 cn m1 vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ keeper gate

* slave, open while cp is high
xstn m2 cp s1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ transmission gate
xstp m2 cn s1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ transmission gate
xsip s2 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2:1
xsin s2 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum useful width

* drive q, which also keeps the slave
xqp q s2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two flop inputs and 20 um of wire
xqn q s2 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 2:1
xskn q cn s1 vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ keeper gate
xskp q cp s1 vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ keeper gate
.ends

.subckt des2to8_flopr d cp cn rstb q vdd vss

* buffer the input
xdp db d vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as in des2to8_flop
xdn db d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as in des2to8_flop

* master, open while cp is low
xmtn db cn m1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ transmission gate
xmtp db cp m1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ transmission gate
xmip m2 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2:1
xmin m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum useful width
xmfp m3 m2 vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ keeper
xmfn m3 m2 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ keeper
xmkn m3 cp m1 vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ keeper gate
xmkp m3 cn m1 vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ keeper gate

* slave, open while cp is high
xstn m2 cp s1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ transmission gate
xstp m2 cn s1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ transmission gate

* clear q while rstb is low
xsip s2 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ NAND pull-up
xsrp s2 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ NAND pull-up
xsin s2 s1 sx vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the two-high stack
xsrn sx rstb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the two-high stack

* drive q, which also keeps the slave
xqp q s2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ word output into 50 um of wire
xqn q s2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2:1
xskn q cn s1 vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ keeper gate
xskp q cp s1 vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ keeper gate
.ends
