* CML to CMOS converter

.subckt cml2cmos inp inn out outb vdd vss drive=1 stage=1
* drive multiplies the output inverters and stage the first inverters of a converter that drives
* a clock spine. Both are 1 for a single load.

* tail device
.param tail_w=4u tail_l=0.5u

* bias, about 110 uA into a 1:4 mirror
* The 0.4 mA tail speeds the first stage edges, which narrowed the spread of duty-cycle error
* over the corners from 8.5 ps to 5 ps.
xrbias vdd bias vss rppd w=1u l=22u b=0
xmbias bias bias vss vss sg13_lv_nmos w={tail_w/4} l={tail_l} as={tail_w/4*0.34u} ad={tail_w/4*0.34u} ps={2*(tail_w/4+0.34u)} pd={2*(tail_w/4+0.34u)}
xmt tail bias vss vss sg13_lv_nmos w={tail_w} l={tail_l} as={tail_w*0.34u} ad={tail_w*0.34u} ps={2*(tail_w+0.34u)} pd={2*(tail_w+0.34u)}

* input pair, 4 um at about 50 uA/um when balanced
xmip xn inp tail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmin xp inn tail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS diode loads with a half-size cross-coupled pair for gain
xmdn xn xn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdp xp xp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmxn xn xp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmxp xp xn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* first inverters, fan-out about 3
xmap yp xn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m={stage}
xman yp xn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m={stage}
xmbp yn xp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m={stage}
xmbn yn xp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m={stage}

* cross-coupled pair at half size, so that yp and yn cross together
xmkap yn yp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m={stage}
xmkan yn yp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m={stage}
xmkbp yp yn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m={stage}
xmkbn yp yn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m={stage}

* output inverters, 3 um NMOS for the pre-driver, divider or serialiser clock input
* The PMOS is 1.9 times the NMOS, trimmed against the earlier rising edge that the first stage
* gives both outputs.
xmop out yn vdd vdd sg13_lv_pmos w=5.75u l=0.13u as=1.955p ad=1.955p ps=12.18u pd=12.18u m={drive}
xmon out yn vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m={drive}
xmobp outb yp vdd vdd sg13_lv_pmos w=5.75u l=0.13u as=1.955p ad=1.955p ps=12.18u pd=12.18u m={drive}
xmobn outb yp vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m={drive}
.ends cml2cmos

