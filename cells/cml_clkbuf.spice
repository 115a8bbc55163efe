* CML clock buffer

.subckt cml_clkbuf_bias bias vdd vss
* replica of one conducting side at an eighth of the tail current
* The loop sets its low level to 0.45 vdd, so the swing follows vdd (0.63 to 0.69 V per side at DC).
xrrep vdd rep vss rppd w=2u l=6.56u b=0
xmrs rep vdd rtail vss sg13_lv_nmos w=15u l=0.13u ng=2 as=5.3p ad=2.85p ps=31.4u pd=15.76u
xmrt rtail bias vss vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.92p ad=7.6p ps=62.16u pd=41.52u

* swing target, 0.55 of vdd
xrtop vdd target vss rppd w=0.5u l=68.8u b=0
xrbot target vss vss rppd w=0.5u l=56.2u b=0

* error amplifier, about 10 uA, L 0.5u for gain
xma1 amirror rep asource vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma2 bias target asource vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp1 amirror amirror vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 bias amirror vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xras asource vss vss rppd w=0.5u l=24.8u b=0

* dominant pole, 100 fF
xcb bias vss cap_cmim w=8u l=8u
.ends cml_clkbuf_bias

.subckt cml_clkbuf inp inn outp outn vdd vss
xbias bias vdd vss cml_clkbuf_bias

* loads, 110 ohm for about 100 ps into 0.9 pF a side
xrp vdd outn vss rppd w=8u l=3.17u b=0
xrn vdd outp vss rppd w=8u l=3.17u b=0

* input pair, 120u so that the tail node stays near 0.4 V at slow with 5.8 mA
xmp outn inp tail vss sg13_lv_nmos w=120u l=0.13u ng=16 as=23.85p ad=22.8p ps=141.3u pd=126.1u
xmn outp inn tail vss sg13_lv_nmos w=120u l=0.13u ng=16 as=23.85p ad=22.8p ps=141.3u pd=126.1u

* tail, about 18 uA/um so that it saturates with the 0.38 V left at slow
xmt tail bias vss vss sg13_lv_nmos w=320u l=0.5u ng=32 as=61.9p ad=60.8p ps=352.2u pd=332.2u
.ends cml_clkbuf
