* Driver gate pre-driver
.subckt tx_predrv in pug pdg vdd vss
* pull-up command, two stages
xa1p a1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; light load on the cml2cmos output
xa1n a1 in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on the cml2cmos output
xa2p pug a1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; fan-out 4 into the tap ladder and the first group
xa2n pug a1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; fan-out 4 into the tap ladder and the first group

* pull-down command, three lighter stages
* Three stages at fan-out 2 take about as long as two at fan-out 4, so the two commands
* cross together and the groups' interlocks, not this skew, set the both-off time.
xb1p b1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; light load on the cml2cmos output
xb1n b1 in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on the cml2cmos output
xb2p b2 b1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; fan-out 2
xb2n b2 b1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; fan-out 2
xb3p pdg b2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; as the pull-up command's last stage
xb3n pdg b2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as the pull-up command's last stage
.ends
