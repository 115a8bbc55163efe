* reference voltage DAC
.subckt rx_vref v0 v1 v2 v3 v4 v5 v6 vref vddq vdd vss

* coarse string
xrtop vddq tap8 vss rppd w=1u l=9.7u b=0 $ 2.6 kohm, puts code 127 at 0.6 vddq with about 60 uA in the string
xrc8 tap8 tap7 vss rppd w=1u l=1.65u b=0 $ 500 ohm segment, 16 LSB
xrc7 tap7 tap6 vss rppd w=1u l=1.65u b=0 $ as xrc8
xrc6 tap6 tap5 vss rppd w=1u l=1.65u b=0 $ as xrc8
xrc5 tap5 tap4 vss rppd w=1u l=1.65u b=0 $ as xrc8
xrc4 tap4 tap3 vss rppd w=1u l=1.65u b=0 $ as xrc8
xrc3 tap3 tap2 vss rppd w=1u l=1.65u b=0 $ as xrc8
xrc2 tap2 tap1 vss rppd w=1u l=1.65u b=0 $ as xrc8
xrc1 tap1 vss vss rppd w=1u l=1.65u b=0 $ as xrc8

* fine string across the selected segment
xrf16 bush fine15 vss rppd w=1u l=1.2u b=0 $ short top unit, so the step into the next segment is one LSB
xrf15 fine15 fine14 vss rppd w=1u l=5.9u b=0 $ 1.6 kohm, string 50x the segment so its load barely bends the coarse steps
xrf14 fine14 fine13 vss rppd w=1u l=5.9u b=0
xrf13 fine13 fine12 vss rppd w=1u l=5.9u b=0
xrf12 fine12 fine11 vss rppd w=1u l=5.9u b=0
xrf11 fine11 fine10 vss rppd w=1u l=5.9u b=0
xrf10 fine10 fine9 vss rppd w=1u l=5.9u b=0
xrf9 fine9 fine8 vss rppd w=1u l=5.9u b=0
xrf8 fine8 fine7 vss rppd w=1u l=5.9u b=0
xrf7 fine7 fine6 vss rppd w=1u l=5.9u b=0
xrf6 fine6 fine5 vss rppd w=1u l=5.9u b=0
xrf5 fine5 fine4 vss rppd w=1u l=5.9u b=0
xrf4 fine4 fine3 vss rppd w=1u l=5.9u b=0
xrf3 fine3 fine2 vss rppd w=1u l=5.9u b=0
xrf2 fine2 fine1 vss rppd w=1u l=5.9u b=0
xrf1 fine1 busl vss rppd w=1u l=5.9u b=0

* code complements
xmp0 v0b v0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small, drives switch gates only
xmn0 v0b v0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp1 v1b v1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn1 v1b v1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp2 v2b v2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn2 v2b v2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp3 v3b v3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn3 v3b v3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp4 v4b v4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn4 v4b v4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp5 v5b v5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn5 v5b v5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp6 v6b v6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn6 v6b v6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* lower bus: bottom of segment v6..v4
xsl1_0 vss v4b l1_0 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ Vgs at least 0.9 V, 6u keeps three in series small against the fine string
xsl1_1 tap1 v4 l1_0 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsl1_2 tap2 v4b l1_1 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsl1_3 tap3 v4 l1_1 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsl1_4 tap4 v4b l1_2 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsl1_5 tap5 v4 l1_2 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsl1_6 tap6 v4b l1_3 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsl1_7 tap7 v4 l1_3 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsl2_0 l1_0 v5b l2_0 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsl2_1 l1_1 v5 l2_0 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsl2_2 l1_2 v5b l2_1 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsl2_3 l1_3 v5 l2_1 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsl3_0 l2_0 v6b busl vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsl3_1 l2_1 v6 busl vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* upper bus: top of the same segment
xsh1_0 tap1 v4b h1_0 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as the lower bus
xsh1_1 tap2 v4 h1_0 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsh1_2 tap3 v4b h1_1 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsh1_3 tap4 v4 h1_1 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsh1_4 tap5 v4b h1_2 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsh1_5 tap6 v4 h1_2 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsh1_6 tap7 v4b h1_3 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsh1_7 tap8 v4 h1_3 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsh2_0 h1_0 v5b h2_0 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsh2_1 h1_1 v5 h2_0 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsh2_2 h1_2 v5b h2_1 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsh2_3 h1_3 v5 h2_1 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsh3_0 h2_0 v6b bush vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsh3_1 h2_1 v6 bush vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* fine tap select
xsf1_0 busl v0b f1_0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries only kickback, 2u settles the 1 pF in about 50 ns
xsf1_1 fine1 v0 f1_0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf1_2 fine2 v0b f1_1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf1_3 fine3 v0 f1_1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf1_4 fine4 v0b f1_2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf1_5 fine5 v0 f1_2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf1_6 fine6 v0b f1_3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf1_7 fine7 v0 f1_3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf1_8 fine8 v0b f1_4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf1_9 fine9 v0 f1_4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf1_10 fine10 v0b f1_5 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf1_11 fine11 v0 f1_5 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf1_12 fine12 v0b f1_6 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf1_13 fine13 v0 f1_6 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf1_14 fine14 v0b f1_7 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf1_15 fine15 v0 f1_7 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf2_0 f1_0 v1b f2_0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf2_1 f1_1 v1 f2_0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf2_2 f1_2 v1b f2_1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf2_3 f1_3 v1 f2_1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf2_4 f1_4 v1b f2_2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf2_5 f1_5 v1 f2_2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf2_6 f1_6 v1b f2_3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf2_7 f1_7 v1 f2_3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf3_0 f2_0 v2b f3_0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf3_1 f2_1 v2 f3_0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf3_2 f2_2 v2b f3_1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf3_3 f2_3 v2 f3_1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf4_0 f3_0 v3b vref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf4_1 f3_1 v3 vref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* kickback filter
xcfilt vref vss cap_cmim w=26u l=26u $ 1 pF, holds the preamplifier kickback to a few mV
.ends rx_vref
