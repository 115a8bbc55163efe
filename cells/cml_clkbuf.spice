* CML clock buffer

.subckt cml_clkbuf_bias bias vdd vss
* replica of one conducting side at an eighth of the tail current
* The loop sets its low level to 0.48 vdd, so the swing follows vdd (0.58 to 0.75 V per side over the corners).
xrrep vdd rep vss rppd w=1u l=6.56u b=0
xmrs rep vdd rtail vss sg13_lv_nmos w=3.75u l=0.13u as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmrt rtail bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* swing target, 0.52 of vdd
xrtop vdd target vss rppd w=0.5u l=65u b=0
xrbot target vss vss rppd w=0.5u l=60u b=0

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

* loads, 220 ohm, 85 ps into about 380 fF a side
xrp vdd outn vss rppd w=4u l=3.17u b=0
xrn vdd outp vss rppd w=4u l=3.17u b=0

* input pair, 30u so that 0.55 V steers the whole tail at every corner
xmp outn inp tail vss sg13_lv_nmos w=30u l=0.13u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
xmn outp inn tail vss sg13_lv_nmos w=30u l=0.13u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u

* tail, about 35 uA/um at typical (gm/ID 6 in the tables), L 0.5u for output resistance
xmt tail bias vss vss sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* spine to the muxes, 0.85 mm of TopMetal1 a side
* The Q buffer's spine is a dummy of the same length, so I and Q see equal loads.
cw_spinep outp vss 170f
cw_spinen outn vss 170f
.ends cml_clkbuf
