* Slicer clock load replica
.subckt rx_ckload ck vdd vss mult=1

* The tail's drain sits near vss while ck is high and each precharge device's drain
* sits at vdd while ck is low, so the drains are tied there.
xtail vss ck vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u m={mult} $ copy of the slicer tail
xprean vdd ck vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u m={mult} $ copy of the an precharge
xpreap vdd ck vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u m={mult} $ copy of the ap precharge
xprexp vdd ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m={mult} $ copy of the xp precharge
xprexn vdd ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m={mult} $ copy of the xn precharge
.ends
