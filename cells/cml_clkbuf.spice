* CML clock buffer

.subckt cml_clkbuf_bias bias vdd vss
* replica of one conducting side at a twelfth of the tail current
* The loop sets its low level to 0.45 vdd, so the swing follows vdd (0.63 to 0.69 V per side at DC).
xrrep vdd rep vss rppd w=2u l=6.56u b=0
* xmrs in eight fingers of 1.875u, short enough for the current density of its stripes
xmrs rep vdd rtail vss sg13_lv_nmos w=15u l=0.13u ng=8 as=3.4125p ad=2.85p ps=22.39u pd=18.04u
xmrt rtail bias vss vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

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

* loads, 73 ohm, so that the swing settles into the 1.7 mm spine and its 16 mux clock pairs at slow
xrp vdd outn vss rppd w=12u l=3.17u b=0
xrn vdd outp vss rppd w=12u l=3.17u b=0

* input pair, 180u, twelve times xmrs, so that the tail node stays near 0.4 V at slow with 8.6 mA
* Fingers of 3.75u, 48 a side, keep each stripe within its current-density limit.
xmp outn inp tail vss sg13_lv_nmos w=180u l=0.13u ng=48 as=40.95p ad=34.2p ps=246.84u pd=198.24u
xmn outp inn tail vss sg13_lv_nmos w=180u l=0.13u ng=48 as=40.95p ad=34.2p ps=246.84u pd=198.24u

* tail, twelve replica units, about 18 uA/um so that it saturates with the 0.38 V left at slow
* Twelve units of four 10u fingers, each unit with its own end sources.
xmt tail bias vss vss sg13_lv_nmos w=480u l=0.5u ng=48 as=127.2p ad=91.2p ps=745.44u pd=498.24u
.ends cml_clkbuf
