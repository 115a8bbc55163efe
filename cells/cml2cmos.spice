* CML to CMOS converter

.subckt cml2cmos inp inn out outb vdd vss drive=1 stage=1
* drive multiplies the output inverters and stage the first inverters of a converter that drives
* a clock spine. Both are 1 for a single load.

* tail device
.param tail_w=6u tail_l=0.5u
* cross-coupled PMOS width, half size on the spines
.param cross_p={stage > 1 ? 1u : 1.4u}

* bias, about 150 uA into a 1:4 mirror
* The tail of about 0.6 mA speeds the first stage edges, which narrows the spread of duty-cycle
* error over the corners and keeps the delay of the stronger cross-coupled pair off the clock
* spines. About a third of the bias comes from a PMOS beside the rppd, so the tail follows the
* devices as well as the resistor. With the rppd alone the duty-cycle error moved about 2 ps
* between bcs and wcs resistors at the same devices.
xrbias vdd bias vss rppd w=1u l=23.3u b=0 ; about two thirds of the bias current
xmrb bias vss vdd vdd sg13_lv_pmos w=0.975u l=0.5u as=0.3315p ad=0.3315p ps=2.63u pd=2.63u ; the other third, set by the PMOS strength
xmbias bias bias vss vss sg13_lv_nmos w={tail_w/4} l={tail_l} as={tail_w/4*0.34u} ad={tail_w/4*0.34u} ps={2*(tail_w/4+0.34u)} pd={2*(tail_w/4+0.34u)} ; mirror input, a quarter of the tail
xmt tail bias vss vss sg13_lv_nmos w={tail_w} l={tail_l} as={tail_w*0.34u} ad={tail_w*0.34u} ps={2*(tail_w+0.34u)} pd={2*(tail_w+0.34u)} ; long tail for a steady 0.6 mA

* input pair, 4 um at about 50 uA/um when balanced
xmip xn inp tail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4 um at about 50 uA/um
xmin xp inn tail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xmip

* PMOS diode loads with a half-size cross-coupled pair for gain
xmdn xn xn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode load for about 0.9 V of swing
xmdp xp xp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xmdn
xmxn xn xp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the diode, gain without a latch
xmxp xp xn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmxn

* first inverters, fan-out about 3
* Each sees xn or xp alone, whose crossing sits near 0.45 V, so its trip point sets most of the
* duty-cycle error. The PMOS is trimmed together with the cross-coupled pair.
xmap yp xn vdd vdd sg13_lv_pmos w=1.9u l=0.13u as=0.646p ad=0.646p ps=4.48u pd=4.48u m={stage} ; trip point, trimmed for the least duty-error spread
xman yp xn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m={stage} ; fan-out about 3 from the CML loads
xmbp yn xp vdd vdd sg13_lv_pmos w=1.9u l=0.13u as=0.646p ad=0.646p ps=4.48u pd=4.48u m={stage} ; as xmap
xmbn yn xp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m={stage} ; as xman

* cross-coupled pair at 0.7 of the first inverters
* It pulls yp and yn to cross together, so the error that each first inverter adds alone is
* averaged out. At half size the error left on yp and yn spread from -3.5 to 16.6 ps over the
* corners and crossings. At 0.8 the spread was smaller but the pair added 9 ps of delay at slow.
* A converter with stage above 1 drives a ck500 spine and keeps the half-size pair, because the
* serialiser hand-off cannot spare the delay (setup 138 ps at slow with 0.7).
xmkap yn yp vdd vdd sg13_lv_pmos w={cross_p} l=0.13u as={cross_p*0.34u} ad={cross_p*0.34u} ps={2*(cross_p+0.34u)} pd={2*(cross_p+0.34u)} m={stage} ; 0.7 of the first inverter, 0.5 on a spine
xmkan yn yp vss vss sg13_lv_nmos w={cross_p/2} l=0.13u as={cross_p/2*0.34u} ad={cross_p/2*0.34u} ps={2*(cross_p/2+0.34u)} pd={2*(cross_p/2+0.34u)} m={stage} ; 0.7 of the first inverter, 0.5 on a spine
xmkbp yp yn vdd vdd sg13_lv_pmos w={cross_p} l=0.13u as={cross_p*0.34u} ad={cross_p*0.34u} ps={2*(cross_p+0.34u)} pd={2*(cross_p+0.34u)} m={stage} ; as xmkap
xmkbn yp yn vss vss sg13_lv_nmos w={cross_p/2} l=0.13u as={cross_p/2*0.34u} ad={cross_p/2*0.34u} ps={2*(cross_p/2+0.34u)} pd={2*(cross_p/2+0.34u)} m={stage} ; as xmkan

* output inverters, 3 um NMOS for the pre-driver, divider or serialiser clock input
* The PMOS stays at 1.9 times the NMOS because the converters with drive=6 pull up the ck500
* spines. A trim with a 3.5 um PMOS and a 0.8 pair left the serialiser hand-off 80 ps of setup
* at slow.
xmop out yn vdd vdd sg13_lv_pmos w=5.75u l=0.13u as=1.955p ad=1.955p ps=12.18u pd=12.18u m={drive} ; 1.9 times the NMOS, for the spine's rising edge
xmon out yn vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m={drive} ; drives the next block's clock or data input
xmobp outb yp vdd vdd sg13_lv_pmos w=5.75u l=0.13u as=1.955p ad=1.955p ps=12.18u pd=12.18u m={drive} ; as xmop
xmobn outb yp vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m={drive} ; as xmon
.ends cml2cmos

