* CML divide-by-two

.subckt cml_div2_bias bias vdd vss
* replica of one conducting branch at a quarter of the tail current
* The loop sets its low level to 0.48 vdd, so the swing follows vdd (0.58 to 0.75 V per side over the corners).
* xrrep 23.5u, since the tail is four copies of xmrt (as one 10.4u finger it took 10% more)
xrrep vdd rep vss rppd w=1u l=23.5u b=0
xmrs rep vdd rsense vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmrc rsense vdd rtail vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmrt rtail bias vss vss sg13_lv_nmos w=2.6u l=0.5u ng=2 as=0.884p ad=0.884p ps=5.88u pd=5.88u

* swing target, 0.52 of vdd
xrtop vdd target vss rppd w=0.5u l=65u b=0
xrbot target vss vss rppd w=0.5u l=60u b=0

* error amplifier, about 10 uA, L 0.5u for gain
xma1 amirror rep asource vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma2 bias target asource vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp1 amirror amirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 bias amirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xras asource vss vss rppd w=0.5u l=24.8u b=0

* dominant pole, 100 fF
xcb bias vss cap_cmim w=8u l=8u
.ends cml_div2_bias

.subckt cml_div2_latch dp dn cks ckh qp qn force bias vdd vss
* loads, 1.7 kohm
* Half the resistance at twice the current keeps the swing and halves the delay of the drawn wiring,
* which the serialiser's hand-off at slow needs (doc/failures/cml_div2-handoff-delay.md).
xrp vdd qn vss rppd w=1u l=6.5u b=0
xrn vdd qp vss rppd w=1u l=6.5u b=0

* sense pair, 12u so that the common source sits near 0.3 V at slow
xmsp qn dp sense vss sg13_lv_nmos w=12u l=0.13u ng=4 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmsn qp dn sense vss sg13_lv_nmos w=12u l=0.13u ng=4 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* hold pair, as the sense pair
xmhp qn qp hold vss sg13_lv_nmos w=12u l=0.13u ng=4 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmhn qp qn hold vss sg13_lv_nmos w=12u l=0.13u ng=4 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* clock pair, as the sense pair, out of deep triode for the tail at slow
xmcs sense cks tail vss sg13_lv_nmos w=12u l=0.13u ng=4 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmch hold ckh tail vss sg13_lv_nmos w=12u l=0.13u ng=4 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* force, twice the clock pair so that it takes the tail from either clock branch
xmf qp force tail vss sg13_lv_nmos w=24u l=0.13u ng=8 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmfd qn vss tail vss sg13_lv_nmos w=24u l=0.13u ng=8 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* tail, 0.4 mA at typical (0.32 mA at slow), twice the divider study's, L 0.5u for output resistance,
* in fingers of 1.3u as xmrt
xmt tail bias vss vss sg13_lv_nmos w=10.4u l=0.5u ng=8 as=3.536p ad=3.536p ps=21.48u pd=21.48u
.ends cml_div2_latch

.subckt cml_div2 ckp ckn rst i_p i_n q_p q_n vdd vss
xbias bias vdd vss cml_div2_bias

* master transparent on ckp, slave on ckn, crossed feedback
xmaster q_n q_p ckp ckn i_p i_n vss bias vdd vss cml_div2_latch
xslave i_p i_n ckn ckp q_p q_n rst bias vdd vss cml_div2_latch

* While rst is high the slave's tail flows through q_p, so the slave holds 0 and the master 1.
* Release rst while ckp is high or early in ckn high (0.4 and 0.8 ns after a ckp rise are
* tested); i then falls on the next ckp rise.
.ends cml_div2
