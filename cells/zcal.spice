* Impedance calibration
.subckt zcal_and a b y vdd vss
xnandpa nand a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, static
xnandpb nand b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, static
xnandna nand a mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stack of two
xnandnb mid b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stack of two
xoutp y nand vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives one segment gate
xoutn y nand vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; P/N 2:1
.ends

.subckt zcal pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 t0 t1 t2 t3 t4 t5 t6 leg0 leg1 swap ck rext cmp vddq vdd vss

* leg decode, leg1 leg0 = 00 pull-up, 01 pull-down, 1x termination
xleg0bp leg0b leg0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, static
xleg0bn leg0b leg0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, static
xselpup1 pumid leg0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; NOR stack of two
xselpup2 selpu leg1 pumid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; NOR stack of two
xselpun1 selpu leg0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, static
xselpun2 selpu leg1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, static
xselpdp1 pdmid leg0b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; NOR stack of two
xselpdp2 selpd leg1 pdmid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; NOR stack of two
xselpdn1 selpd leg0b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, static
xselpdn2 selpd leg1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, static
xseltbp seltb leg1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, static
xseltbn seltb leg1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, static
xseltp selt seltb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; about 1 pF of termination gates
xseltn selt seltb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; P/N 2:1
xmenp men selpu vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror enable, static
xmenn men selpu vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, static

* swap phases
xswapbp swapb swap vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the switch gates
xswapbn swapb swap vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; P/N 2:1
xswapip swapi swapb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as swapb
xswapin swapi swapb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; P/N 2:1

* replicas
* The pull-up replica drives rext, the pull-down and termination replicas share the node
* replica. Each is held off by its own enable, so no switch sits in a leg's current path.
* The vdd pins of the replicas only supply gates, so the enables stand in for them. The driver's
* group interlock holds its last state while both commands are low, so an idle driver replica
* must lose its gate supply to turn both of its legs off.
xreplicaup selpu vss pu0 pu1 pu2 pu3 pu4 pu5 pu6 vss vss vss vss vss vss vss rext vddq selpu vss tx_driver
xreplicadown vss selpd vss vss vss vss vss vss vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 replica vddq selpd vss tx_driver
* The termination's code switches take their gates straight from the code, so its code is
* gated with the enable, or its segments would load the replica node in the pull-down step.
xtgate0 t0 selt tg0 vdd vss zcal_and
xtgate1 t1 selt tg1 vdd vss zcal_and
xtgate2 t2 selt tg2 vdd vss zcal_and
xtgate3 t3 selt tg3 vdd vss zcal_and
xtgate4 t4 selt tg4 vdd vss zcal_and
xtgate5 t5 selt tg5 vdd vss zcal_and
xtgate6 t6 selt tg6 vdd vss zcal_and
xreplicaterm replica tg0 tg1 tg2 tg3 tg4 tg5 tg6 selt vss rx_term
xreplicaoff replica selpu vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; grounds the idle node in the pull-up step, where nothing else holds it

* divider, taps at vddq/4 and vddq/2
xdiv3 vddq tap3 vss rppd w=2u l=76u b=0 ; 10k, wide and long for 0.1% matching
xdiv2 tap3 half vss rppd w=2u l=76u b=0 ; matches xdiv3
xdiv1 half quarter vss rppd w=2u l=76u b=0 ; matches xdiv3
xdiv0 quarter vss vss rppd w=2u l=76u b=0 ; matches xdiv3

* mirror setpoint, vddq/2 for the pull-down, vddq/4 for the termination
xsethalf setpoint seltb half vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate load only
xsetquarter setpoint selt quarter vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate load only

* loop amplifier holding rext at the setpoint
* The amplifier drives the mirror through an NMOS and a diode, because its PMOS pair at a 0.1 V
* input cannot reach the mirror's gate near 0.5 V without leaving saturation.
xrbias abias vss vss rppd w=1u l=48u b=0 ; about 55 uA reference from vdd less one Vsg
xmbias abias abias vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; L 0.5u mirror reference
xmtail atail abias vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1:1, about 55 uA
xmsense aout rext atail vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; near weak inversion, L 2u for gain
xmset adiode setpoint atail vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; matches xmsense
xmdiode adiode adiode vss vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; near threshold, so adiode sits level with aout, L 2u for gain
xmout aout adiode vss vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; matches xmdiode
xcloop aout vss cap_cmim w=26u l=26u ; 1 pF, dominant pole well below the mirror diode's
xaoff aout selpu vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the mirror off in the pull-up step
xmdrive pgate aout vss vss sg13_lv_nmos w=96u l=2u ng=8 as=21.84p ad=18.24p ps=123.64u pd=99.04u ; six times xmdiode at four times its current, so aout sits level with adiode
xmmirror pgate pgate vdd vdd sg13_lv_pmos w=7.5u l=0.3u as=2.55p ad=2.55p ps=15.68u pd=15.68u ; 1:32 of each branch
* A second diode joins in the termination step, so the drive current and aout stay the same at
* half the branch current.
xmmirrort mirrort pgate vdd vdd sg13_lv_pmos w=7.5u l=0.3u as=2.55p ad=2.55p ps=15.68u pd=15.68u ; matches xmmirror
xmirrorton mirrort selt pgate vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; its drop only trims the ratio

* mirror, off during the pull-up step
xgateoff pgate men vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stops the branches' leakage into rext
xmirror1 branch1 pgate vdd vdd sg13_lv_pmos w=240u l=0.3u ng=24 as=48.6p ad=45.6p ps=269.72u pd=249.12u ; 4 mA at about 0.2 V overdrive
xmirror2 branch2 pgate vdd vdd sg13_lv_pmos w=240u l=0.3u ng=24 as=48.6p ad=45.6p ps=269.72u pd=249.12u ; matches xmirror1

* branch swap
* The switches sit between the mirror outputs and the sensed nodes, so their drop costs only
* headroom and never enters the comparison.
xbranch1ext branch1 swapb rext vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 10 ohm at 4 mA
xbranch1rep branch1 swapi replica vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; as xbranch1ext
xbranch2ext branch2 swapi rext vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; as xbranch1ext
xbranch2rep branch2 swapb replica vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; as xbranch1ext

* comparator input select and swap
xselhalf sense selpu half vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gate load only
xselrep sense men replica vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gate load only
xinsense cin swapb sense vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gate load only
xrefext cref swapb rext vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xinsense
xinext cin swapi rext vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xinsense
xrefsense cref swapi sense vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xinsense

* comparator, the receiver's own front end
xpreamp cin cref prep pren vdd vss rx_preamp
xlimit prep pren lim limb vdd vss rx_limit
xslicer lim limb cki q qb vdd vss rx_slicer

* clock buffer
xck1p ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; first of two
xck1n ckb ck vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; P/N 2:1
xck2p cki ckb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; fan-out 4 into the slicer's clocked devices
xck2n cki ckb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; P/N 2:1

* output buffer, and the same load on qb
xqnp qn q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on the slicer
xqnn qn q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; P/N 2:1
xqbnp qbn qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xqnp
xqbnn qbn qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xqnn
xcmpp cmp qn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; into the logic's flop
xcmpn cmp qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; P/N 2:1
.ends
