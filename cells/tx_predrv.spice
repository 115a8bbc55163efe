* Driver gate pre-driver
.subckt tx_predrv in pug pdg vdd vss
* pull-up command, two stages
xa1p a1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; light load on the cml2cmos output
xa1n a1 in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on the cml2cmos output
xa2p pug a1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; fan-out 4 into the tap ladder and the first gate driver
xa2n pug a1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; fan-out 4 into the tap ladder and the first gate driver

* pull-down command, one stage, so the pull-down lets go before the first pull-up group
xb1p pdg in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; fan-out 3 into the NAND input
xb1n pdg in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fan-out 3 into the NAND input
.ends
