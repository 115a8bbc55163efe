* Reset synchroniser

.subckt rst_sync_inv a y vdd vss wn=1u wp=2u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends rst_sync_inv

.subckt rst_sync_tg a y on onb vdd vss wn=1u wp=2u
xmn y on a vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp y onb a vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends rst_sync_tg

.subckt rst_sync_nand a b y vdd vss
xmna y a mid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb mid b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa y a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb y b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends rst_sync_nand

.subckt rst_sync_nor a b y vdd vss
xmna y a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnb y b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpa mid a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb y b mid vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends rst_sync_nor

.subckt rst_sync_flop d ck ckb set setb q vdd vss
* master, transparent while ck is low, cleared by set
* Keepers are minimum 0.5u devices so that the 1u/2u gates overwrite them.
xtg1 d m1 ckb ck vdd vss rst_sync_tg wn=1u wp=2u
xnor m1 set m2 vdd vss rst_sync_nor
xmkeep m2 m1f vdd vss rst_sync_inv wn=0.5u wp=0.5u
xtg2 m1f m1 ck ckb vdd vss rst_sync_tg wn=0.5u wp=0.5u

* slave, transparent while ck is high, set to 1 by set
xtg3 m2 s1 ck ckb vdd vss rst_sync_tg wn=1u wp=2u
xnand s1 setb q vdd vss rst_sync_nand
xskeep q s1f vdd vss rst_sync_inv wn=0.5u wp=0.5u
xtg4 s1f s1 ckb ck vdd vss rst_sync_tg wn=0.5u wp=0.5u
.ends rst_sync_flop

.subckt rst_sync ck rstin rst vdd vss
* local clock and set
* 1u/2u inverters, PMOS twice the NMOS for near-equal edges
xckb ck ckb vdd vss rst_sync_inv wn=1u wp=2u
xckd ckb ckd vdd vss rst_sync_inv wn=1u wp=2u
xsetb rstin setb vdd vss rst_sync_inv wn=1u wp=2u
xset setb set vdd vss rst_sync_inv wn=1u wp=2u

* two flops, asserted at once by rstin and released on the second ck rise
xflop1 vss ckd ckb set setb sync1 vdd vss rst_sync_flop
xflop2 sync1 ckd ckb set setb sync2 vdd vss rst_sync_flop

* output
* 3u/6u, fan-out 3, into three dividers' reset gates and 200 um of wire
xbuf1 sync2 rstn vdd vss rst_sync_inv wn=1u wp=2u
xbuf2 rstn rst vdd vss rst_sync_inv wn=3u wp=6u
.ends rst_sync
