* receiver limiter to CMOS
.subckt rx_limit inp inn out outb vdd vss

* bias branch
xrbias pbias vss vss rppd w=1u l=34u b=0 $ 52 uA at slow_cold, 54 uA slow, 66 uA typical, 83 uA fast, so the tail keeps 0.12 to 0.23 V across it with the input balanced
xmbias pbias pbias vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ L 0.5u mirror reference
xmcopy nref pbias vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ a quarter of xmbias for the feedback amplifier
xmnref nref nref vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NMOS reference for the amplifier tail

* input pair
xmtail tail pbias vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ five times xmbias, 3.7 times at slow_cold where it nears triode, so 187 uA at slow_cold, 209 slow, 276 typical, 368 fast in the receive bench
xminp fall inp tail tail sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 8u as wide as the preamplifier's bandwidth allows, bulk on the tail for headroom
xminn rise inn tail tail sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ matches xminp

* half-tail sinks
xmsinkr rise nbias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ half the tail at 0.55 to 0.58 V, near the amplifier's mirror voltage
xmsinkf fall nbias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ matches xmsinkr

* Load each node with a self-biased inverter and a weaker inverter from the other node.
* The cross-connected inverter at 0.8 of the self load raises the differential gain, and the
* pair still does not latch.
xmlpr rise rise vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ sets the load conductance
xmlnr rise rise vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ P/N 2:1, the ratio of the first inverters
xmlpf fall fall vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matches xmlpr
xmlnf fall fall vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ matches xmlnr
xmxpr rise fall vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 0.8 of the self load
xmxnr rise fall vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 0.8 of the self load
xmxpf fall rise vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ matches xmxpr
xmxnf fall rise vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xmxnr

* balanced half-circuit replica
* A loop sets the sink gates so that the replica node sits at the trip point of the first
* inverters. The main nodes then cross exactly there, whatever their swing does between edges.
* Every device is a copy of one side, because narrower load devices put the replica 20 mV off.
* The replica input pair is half size to limit the load on the preamplifier.
xmrtail rtail pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ one side of the tail
xmrinp balance inp rtail rtail sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half of xminp, drains joined, so the replica sees the input common mode
xmrinn balance inn rtail rtail sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half of xminn
xmrsink balance nbias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as xmsinkr
xmrlp balance balance vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as xmlpr
xmrln balance balance vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ as xmlnr
xmrxp balance balance vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xmxpr
xmrxn balance balance vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xmxnr

* trip point and loop amplifier
xmtripp vtrip vtrip vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a third of the first inverter, self-biased at the same trip point
xmtripn vtrip vtrip vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ P/N 2:1
xmatail atail nref vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 11 uA at slow_cold to 20 uA at fast
xmasense amirror balance atail vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 8u for a low Vgs, so the pair stays saturated under the mirror, L 1u for gain
xmatrip nbias vtrip atail vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches xmasense
xmamirror amirror amirror vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 8u keeps the mirror at 0.61 to 0.78 V, close to nbias
xmaout nbias amirror vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches xmamirror
xccm nbias vss cap_cmim w=14u l=14u $ 300 fF, dominant pole of the loop

* first inverters
xmp1r midb rise vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3u drives the output stage and the crossing path without a slow edge at slow, P/N 2:1
xmn1r midb rise vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ P/N 2:1
xmp1f mid fall vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xmp1r
xmn1f mid fall vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matches xmn1r

* output drivers
* Each output is driven half from its own path and half from the other path through one more
* inverter. The two paths err in opposite directions, so their average cancels about half
* of the duty-cycle error that the trip point and the inverters add.
xmp3 out midb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of fan-out 2 into a 2u/1u inverter and its wire
xmn3 out midb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ P/N 2:1
xmp3b outb mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmp3
xmn3b outb mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xmn3
xmpx midx mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the first inverters
xmnx midx mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ P/N 2:1
xmpxb midbx midb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmpx
xmnxb midbx midb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xmnx
xmp4 out midx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ other half of the out driver
xmn4 out midx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ P/N 2:1
xmp4b outb midbx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmp4
xmn4b outb midbx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xmn4
.ends rx_limit
