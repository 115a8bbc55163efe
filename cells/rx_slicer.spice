* StrongARM slicer with SR latch
.subckt rx_slicer inp inn ck q qb vdd vss

* evaluate on ck high
xtail tail ck vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ widest device in the discharge stack, the main lever on clock to q
xinp xp inp tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ half the tail, full-swing gate so no gm/ID target
xinn xn inn tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ matches xinp

* regenerate
xncrossp an ap xp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ third device of the discharge stack, sets the fall of an
xncrossn ap an xn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ matches xncrossp
xpcrossp an ap vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ restores the losing side, kept small to load an little
xpcrossn ap an vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matches xpcrossp

* precharge on ck low
* Data may change 250 ps before the next decision, while these devices still hold the node
* up. Weaker devices left an at 1.07 V at slow_cold and cost 40 ps of clock to q.
xprean an ck vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ full precharge of an before the next edge at slow_cold
xpreap ap ck vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ matches xprean
xprexp xp ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears the last decision from xp, and the tail through the input device
xprexn xn ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xprexp

* invert the latch nodes
* The inverters are skewed to a high trip point so that their outputs rise while an or ap
* is still falling, which shortened clock to q by about 15 ps at slow in the sizing runs.
xinvanp anb an vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ trip point near 0.75 V at typical, 0.45 V at slow_cold
xinvann anb an vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ only clears anb in precharge
xinvapp apb ap vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ matches xinvanp
xinvapn apb ap vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ only clears apb in precharge

* drive the outputs
xupq q an vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ q rise into 10 fF of wire and the flop input
xdownq q apb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ q fall, limited by apb rather than by this device
xupqb qb ap vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ mirrors xupq
xdownqb qb anb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ mirrors xdownq

* hold q through precharge
xkeepqp q qb vdd vdd sg13_lv_pmos w=0.2u l=0.3u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ weak keeper, long channel so the drivers win easily
xkeepqn q qb vss vss sg13_lv_nmos w=0.2u l=0.3u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ weak keeper
xkeepqbp qb q vdd vdd sg13_lv_pmos w=0.2u l=0.3u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ weak keeper
xkeepqbn qb q vss vss sg13_lv_nmos w=0.2u l=0.3u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ weak keeper
.ends
