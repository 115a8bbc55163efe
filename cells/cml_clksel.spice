* CML clock selector

.subckt cml_clksel ap an bp bn sel outp outn vdd vss
* sel low passes a, sel high passes b. sel is a static mode bit, so the steering pair only switches the tail.

* twelve units of the cml_mux2 selector's branch, tail device of one unit
.param tail_w=16u tail_l=0.5u

xbias bias vdd vss cml_bias tail_w={tail_w} tail_l={tail_l} mult=12 ; replica of twelve units sets 0.58 V a side

* sel complement
xsip selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, minimum drive
xsin selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum drive

* loads, a twelfth of the mux's 1.38 kohm, for the clock buffer's 180 um input pair
xrp vdd outp vss rppd w=1u l=5.07u b=0 m=12 ; 115 ohm
xrn vdd outn vss rppd w=1u l=5.07u b=0 m=12 ; as xrp

* input pairs
xmap outn ap sourcea vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=12 ; twelve 8 um units, about 40 uA/um at slow
xman outp an sourcea vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=12 ; as xmap
xmbp outn bp sourceb vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=12 ; as xmap
xmbn outp bn sourceb vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=12 ; as xmap

* steering pair, gates at the rails, in triode like the replica's clock device
xmsa sourcea selb tail vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=12 ; passes a while sel is low
xmsb sourceb sel tail vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=12 ; passes b while sel is high

* tail, twelve mux tails, 5 mA at typical
xmt tail bias vss vss sg13_lv_nmos w={tail_w} l={tail_l} as={tail_w*0.34u} ad={tail_w*0.34u} ps={2*(tail_w+0.34u)} pd={2*(tail_w+0.34u)} m=12 ; 0.5 um long, as the replica's

* wires to the clock buffer's input pair, 50 um
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends cml_clksel
