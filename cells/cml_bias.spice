* CML swing bias, replica and error amplifier

.subckt cml_bias bias vdd vss tail_w=0 tail_l=0 mult=1
* replica of one conducting branch
* The replica is full size because narrower devices came out 10 to 25% weaker per micron
* than the 8 um pairs, which moved the swing by as much.
xrr vdd rep vss rppd w=1u l=5.07u b=0 m={mult}
xmrd rep vdd rsense vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m={mult}
xmrc rsense vdd rtail vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m={mult}
xmrt rtail bias vss vss sg13_lv_nmos w={tail_w} l={tail_l} as={tail_w*0.34u} ad={tail_w*0.34u} ps={2*(tail_w+0.34u)} pd={2*(tail_w+0.34u)} m={mult}

* swing target, rppd divider at about 30 uA
* The target is a fixed fraction of vdd, 0.59 V at 1.14 V, so the latch keeps 0.55 V at 1 GHz
* at the slow corners without reaching the sense pair's source at fast.
xrtop vdd target vss rppd w=0.5u l=39.7u b=0 m={mult}
xrbot target vss vss rppd w=0.5u l=36.7u b=0 m={mult}

* error amplifier, 0.5 um devices for gain at about 25 uA
xma1 amirror rep asource vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m={mult}
xma2 bias target asource vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m={mult}
xmp1 amirror amirror vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m={mult}
xmp2 bias amirror vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m={mult}
xras asource vss vss rppd w=0.5u l=14u b=0 m={mult}

* dominant pole, 0.2 pF of cap_cmim on the tail gates
xcb bias vss cap_cmim w=11.5u l={11.5u*mult}
.ends cml_bias
