* Deserialiser clock load replica
.subckt des_ckload ckrx ck500r ck250r vdd vss mult=1

* copy the des2to8 clock input stages
xrxnp rxn ckrx vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m={mult} $ as des2to8
xrxnn rxn ckrx vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m={mult} $ as des2to8
x5np c5n ck500r vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m={mult} $ as des2to8
x5nn c5n ck500r vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m={mult} $ as des2to8
x2np c2n ck250r vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u m={mult} $ as des2to8
x2nn c2n ck250r vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u m={mult} $ as des2to8

* load the stage outputs as des2to8 does
xrxpp vdd rxn vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u m={mult} $ gate of the second clock stage
xrxpn vss rxn vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u m={mult} $ gate of the second clock stage
x5pp vdd c5n vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u m={mult} $ gate of the second clock stage
x5pn vss c5n vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u m={mult} $ gate of the second clock stage
x2pp vdd c2n vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u m={mult} $ gate of the second clock stage
x2pn vss c2n vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u m={mult} $ gate of the second clock stage
.ends
