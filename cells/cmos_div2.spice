* Static CMOS divide-by-two

.subckt cmos_div2_core ck rst q qb vdd vss

* local clock phases
* Same 1u/2u input as before, so the clock trees that fan out to this cell see the same load.
xckbn ckb ck vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one 3 um input gate on ck
xckbp ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 for equal edges
xckdn ckd ckb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two transmission gates and the ckb gate
xckdp ckd ckb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1

* toggle feedback, forced low by rst
* Reset acts here and in the output gate only, so the latches never hold a value that
* disagrees with their input and the first ck rise after release always sets q.
xfbna fb q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one gate through the master gate
xfbnb fb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset leg
xfbpa fbm q vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-high stack, sets the master setup time
xfbpb fb rst fbm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-high stack

* master, open while ck is low
xmtn fb ckb m1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ overwrites the keeper within 30 ps
xmtp fb ckd m1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ transmission gate
xmin m2 m1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the slave gate
xmip m2 m1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1
xmkn m1 m2 vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, far weaker than the gate
xmkp m1 m2 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper

* slave, open while ck is high
xstn m2 ckd s1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as the master gate
xstp m2 ckb s1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ transmission gate
xskn s1 q vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
xskp s1 q vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper

* output gate, held low by rst
xqna q s1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the feedback gate and the spine driver's first stage
xqnb q rst vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reset leg
xqpa qm s1 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ two-high stack, three times the NMOS
xqpb q rst qm vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ two-high stack

* complement
xqbn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ no load, kept small
xqbp qb q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1
.ends cmos_div2_core


.subckt cmos_div2 ck rst q qb vdd vss
* divider with a tapered driver for a clock spine of sixteen slices
* The feedback stays on the divider's own output, so the spine edge does not slow the toggle.
xcore ck rst qi qib vdd vss cmos_div2_core

* taper into the spine, fan-out about 4 and 6
xan qb qi vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ first stage, fan-out 4 from the divider output
xap qb qi vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2:1
xbn q qb vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ 340 fF of spine and sixteen clock inputs, about 0.45 pF
xbp q qb vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u $ 2:1
.ends cmos_div2
