* Slicer clock load replica
.subckt rx_ckload ck vdd vss mult=1

* The tail's drain sits near vss while ck is high and each precharge device's drain
* sits at vdd while ck is low, so the drains are tied there.
xtail vss ck vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u m={mult} $ copy of the slicer tail
xprean vdd ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u m={mult} $ copy of the an precharge
xpreap vdd ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u m={mult} $ copy of the ap precharge
xprexp vdd ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m={mult} $ copy of the xp precharge
xprexn vdd ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m={mult} $ copy of the xn precharge
.ends
