* CML clock selector

.subckt cml_clksel ap an bp bn sel outp outn vdd vss
* sel low passes a, sel high passes b. sel is a static mode bit, so the steering pair only switches the tail.

* three units of the cml_mux2 selector's branch, tail device of one unit
.param tail_w=16u tail_l=0.5u

xbias bias vdd vss cml_bias tail_w={tail_w} tail_l={tail_l} mult=3 ; replica of three units sets 0.58 V a side

* sel complement
xsip selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, minimum drive
xsin selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum drive

* loads, a third of the mux's 1.38 kohm, so the output edge into the divider stays near the bench clock's
xrp vdd outp vss rppd w=1u l=5.07u b=0 m=3 ; three mux loads, 37 ps from input to output at slow (33 ps with four)
xrn vdd outn vss rppd w=1u l=5.07u b=0 m=3 ; as xrp

* input pairs
xmap outn ap sourcea vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=3 ; three 8 um units, about 40 uA/um at slow
xman outp an sourcea vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=3 ; as xmap
xmbp outn bp sourceb vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=3 ; as xmap
xmbn outp bn sourceb vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=3 ; as xmap

* steering pair, gates at the rails, in triode like the replica's clock device
xmsa sourcea selb tail vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=3 ; passes a while sel is low
xmsb sourceb sel tail vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=3 ; passes b while sel is high

* tail, three mux tails, 1.26 mA at typical
xmt tail bias vss vss sg13_lv_nmos w={tail_w} l={tail_l} as={tail_w*0.34u} ad={tail_w*0.34u} ps={2*(tail_w+0.34u)} pd={2*(tail_w+0.34u)} m=3 ; 0.5 um long, as the replica's

* wires to the divider and its reset converter, 25 um
cw_outp outp vss 5f
cw_outn outn vss 5f
.ends cml_clksel
