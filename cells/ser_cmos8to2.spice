* CMOS 8:2 serialiser

.subckt ser_cmos8to2 d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500i ck500q rst q0 q1 vdd vss
* Every latch holds data that is overwritten within one word, so rst only holds q0 and q1 low.

* clock buffers
xbuf250 ck250 c250 c250b vdd vss ser_cmos8to2_clkbuf
xbufi ck500i ci cib vdd vss ser_cmos8to2_clkbuf
xbufq ck500q cq cqb vdd vss ser_cmos8to2_clkbuf

* input register on ck250 rising
* d0..d3 are needed only while ck250 is high, so one latch that closes on the rising edge
* holds them. d4..d7 are needed while ck250 is low and take a full flip-flop.
xreg0 d0 r0 c250b c250 vdd vss ser_cmos8to2_latch
xreg1 d1 r1 c250b c250 vdd vss ser_cmos8to2_latch
xreg2 d2 r2 c250b c250 vdd vss ser_cmos8to2_latch
xreg3 d3 r3 c250b c250 vdd vss ser_cmos8to2_latch
xmas4 d4 m4 c250b c250 vdd vss ser_cmos8to2_latch
xmas5 d5 m5 c250b c250 vdd vss ser_cmos8to2_latch
xmas6 d6 m6 c250b c250 vdd vss ser_cmos8to2_latch
xmas7 d7 m7 c250b c250 vdd vss ser_cmos8to2_latch
xreg4 m4 r4 c250 c250b vdd vss ser_cmos8to2_latch
xreg5 m5 r5 c250 c250b vdd vss ser_cmos8to2_latch
xreg6 m6 r6 c250 c250b vdd vss ser_cmos8to2_latch
xreg7 m7 r7 c250 c250b vdd vss ser_cmos8to2_latch

* 8:4 on ck250 into the first retiming latch
* The lower bit goes out while ck250 is high. r0..r3 arrive inverted and r4..r7 true, so
* each mux takes one of them through its inverting input.
* The 500 Mb/s streams change 0.2 to 0.8 ns after a ck500i rising edge, because ck250 comes
* from a divider on ck500i. The even streams are caught while ck500i is low and the odd
* streams while ck500q is high, so each latch closes between two changes.
xeven0 r4 r0 c250b c250 cib ci e0 vdd vss ser_cmos8to2_muxlatch
xeven1 r2 r6 c250 c250b cib ci e1 vdd vss ser_cmos8to2_muxlatch
xodd0 r1 r5 c250 c250b cq cqb o0 vdd vss ser_cmos8to2_muxlatch
xodd1 r7 r3 c250b c250 cq cqb o1 vdd vss ser_cmos8to2_muxlatch

* hold each stream for its own half of ck500
xeven1h e1 e1h ci cib vdd vss ser_cmos8to2_latch
xodd0h o0 o0h cqb cq vdd vss ser_cmos8to2_latch
xodd1h o1 o1m cqb cq vdd vss ser_cmos8to2_latch
xodd1hh o1m o1h cq cqb vdd vss ser_cmos8to2_latch

* 4:2 on ck500i for q0 and on ck500q for q1
xmux0 e0 e1h ci cib rst q0 vdd vss ser_cmos8to2_outmux
xmux1 o0h o1h cq cqb rst q1 vdd vss ser_cmos8to2_outmux

* wires to cml_mux2, 50 um
cw_q0 q0 vss 10f
cw_q1 q1 vss 10f
.ends ser_cmos8to2

.subckt ser_cmos8to2_clkbuf ck cko ckob vdd vss
* 1.5 um stages for about 20 transmission-gate loads a phase
xm1p ckob ck vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm1n ckob ck vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm2p cko ckob vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2n cko ckob vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends ser_cmos8to2_clkbuf

.subckt ser_cmos8to2_latch d q en enb vdd vss
* transparent while en is high, q is the complement of d
xtn d en x vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtp d enb x vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp q x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn q x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Keep the stored level with a weak inverter that the gate above overwrites.
xkp x q vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkn x q vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends ser_cmos8to2_latch

.subckt ser_cmos8to2_muxlatch t g sel selb en enb q vdd vss
* t passes while sel is high, g is inverted onto the same node while sel is low
xtn t sel m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtp t selb m vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp1 gp g vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgp2 m sel gp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgn2 m selb gn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgn1 gn g vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch, as ser_cmos8to2_latch
xlatch m q en enb vdd vss ser_cmos8to2_latch
.ends ser_cmos8to2_muxlatch

.subckt ser_cmos8to2_outmux a b sel selb rst y vdd vss
* y is the complement of a while sel is high and of b while it is low, and low while rst is high
xan a sel m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xap a selb m vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn b selb m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp b sel m vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 1.5 um output stage for the CML latch input, its inverter and 10 fF of wire
* A larger stage loads m more than it speeds y: with the drawn mux at slow, 1.5 um gives 158 ps of
* setup at the retiming latch against 148 ps for 2 um and 155 ps for 1 um.
* The reset leg gives q0 and q1 a known level while the chain is held, so the latches that
* follow start from a defined state rather than balanced.
xon y m vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xonr y rst vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xopr ym rst vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xop y m ym vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
.ends ser_cmos8to2_outmux

