* CML mux clock load replica

.subckt cml_ckload ckp ckn vdd vss mult=1
* mult stands for that many replicas in one instance, to save simulation time
* tail device, as in cml_mux2
.param tail_w=16u tail_l=0.5u

xbias bias vdd vss cml_bias tail_w={tail_w} tail_l={tail_l} mult={mult}

* clock pairs of latch 0, latch 1 and the selector, in the cml_mux2 phases
xpair0 ckn ckp bias vdd vss cml_ckload_pair tail_w={tail_w} tail_l={tail_l} mult={mult}
xpair1 ckp ckn bias vdd vss cml_ckload_pair tail_w={tail_w} tail_l={tail_l} mult={mult}
xpairs ckp ckn bias vdd vss cml_ckload_pair tail_w={tail_w} tail_l={tail_l} mult={mult}

* clock wiring of the drawn mux
* From the extracted cml_mux2 (signoff extract signoff/cml_core.toml, drawing of commit 7f0a416): ckp 14.7 fF and
* ckn 18.0 fF in all, 5.1 fF of it between them. The rest goes to vss, because most of it faces the mux's
* tails, rails and sense nodes.
cw_ckp ckp vss {9.58f*mult}
cw_ckn ckn vss {12.90f*mult}
cw_ckpn ckp ckn {5.13f*mult}
.ends cml_ckload

.subckt cml_ckload_pair cka ckb bias vdd vss tail_w=0 tail_l=0 mult=1
* 8 um clock pair and tail as in cml_mux2
xmca nodea cka tail vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m={mult}
xmcb nodeb ckb tail vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m={mult}
xmt tail bias vss vss sg13_lv_nmos w={tail_w} l={tail_l} as={tail_w*0.34u} ad={tail_w*0.34u} ps={2*(tail_w+0.34u)} pd={2*(tail_w+0.34u)} m={mult}

* one conducting 8 um device with its load and one idle 8 um device above each clock device,
* as the mux pairs stand, so the clock drains sit at the mux's own common-source voltage
xrla vdd loada vss rppd w=1u l=5.07u b=0 m={mult}
xrlb vdd loadb vss rppd w=1u l=5.07u b=0 m={mult}
xmona loada vdd nodea vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m={mult}
xmoffa vdd vss nodea vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m={mult}
xmonb loadb vdd nodeb vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m={mult}
xmoffb vdd vss nodeb vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m={mult}
.ends cml_ckload_pair
