* CML retiming 2:1 multiplexer

.subckt cml_mux2 d0 d1 ckp ckn outp outn vdd vss
* tail device, shared by both latches, the selector and the bias replica
.param tail_w=16u tail_l=0.5u

xbias bias vdd vss cml_bias tail_w={tail_w} tail_l={tail_l}

* complement the CMOS inputs, unit inverters
xi0p d0b d0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi0n d0b d0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1p d1b d1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi1n d1b d1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* retime d0 on ckp rising and d1 on ckp falling
xlatch0 d0 d0b ckn ckp l0p l0n bias vdd vss cml_mux2_latch tail_w={tail_w} tail_l={tail_l}
xlatch1 d1 d1b ckp ckn l1p l1n bias vdd vss cml_mux2_latch tail_w={tail_w} tail_l={tail_l}

* select latch 0 while ckp is high
xselect l0p l0n l1p l1n ckp ckn outp outn bias vdd vss cml_mux2_select tail_w={tail_w} tail_l={tail_l}
.ends cml_mux2

.subckt cml_mux2_latch dp dn cks ckh qp qn bias vdd vss tail_w=0 tail_l=0
* loads, 1.38 kohm for 0.58 V at the 0.42 mA typical tail
xrp vdd qp vss rppd w=1u l=5.07u b=0
xrn vdd qn vss rppd w=1u l=5.07u b=0

* sense pair, full-swing CMOS gates
* 8 um keeps the common source near 0.35 V at slow_cold (48 uA/um with the gate at vdd).
xmsp qn dp sense vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsn qp dn sense vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* hold pair, sized as the sense pair
xmhp qn qp hold vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmhn qp qn hold vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* clock pair, 8 um switches in triode that drop under 0.1 V
xmcs sense cks tail vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmch hold ckh tail vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* tail, 0.5 um long and near 26 uA/um so that 0.25 V across it is enough
xmt tail bias vss vss sg13_lv_nmos w={tail_w} l={tail_l} as={tail_w*0.34u} ad={tail_w*0.34u} ps={2*(tail_w+0.34u)} pd={2*(tail_w+0.34u)}
.ends cml_mux2_latch

.subckt cml_mux2_select ap an bp bn cka ckb outp outn bias vdd vss tail_w=0 tail_l=0
* loads, as in the latches
xrp vdd outp vss rppd w=1u l=5.07u b=0
xrn vdd outn vss rppd w=1u l=5.07u b=0

* input pairs, sized as the latch pairs
xmap outn ap sela vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xman outp an sela vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmbp outn bp selb vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmbn outp bn selb vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* clock pair, as in the latches
xmca sela cka tail vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcb selb ckb tail vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* tail, as in the latches
xmt tail bias vss vss sg13_lv_nmos w={tail_w} l={tail_l} as={tail_w*0.34u} ad={tail_w*0.34u} ps={2*(tail_w+0.34u)} pd={2*(tail_w+0.34u)}
.ends cml_mux2_select
