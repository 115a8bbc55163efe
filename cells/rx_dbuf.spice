* Receive data delay
.subckt rx_dbuf in inb out outb vdd vss

* Stages 1 to 3 copy rx_clkbuf device for device. Stage 4 is one finger of the tree's spine
* driver and drives about 1/25 of the tree's load, so every stage keeps the tree's fan-out and
* the two delays track over corners.

* stage 1
xs1p d1 in vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as rx_clkbuf
xs1n d1 in vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as rx_clkbuf
xs1pb db1 inb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ mirrors xs1p
xs1nb db1 inb vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ mirrors xs1n

* tie the phases after stage 1
xt1p d1 db1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ as rx_clkbuf
xt1n d1 db1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as rx_clkbuf
xt1pb db1 d1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ as rx_clkbuf
xt1nb db1 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as rx_clkbuf

* stage 2
xs2p d2 d1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ as rx_clkbuf
xs2n d2 d1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as rx_clkbuf
xs2pb db2 db1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ mirrors xs2p
xs2nb db2 db1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ mirrors xs2n

* tie the phases after stage 2
xt2p d2 db2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as rx_clkbuf
xt2n d2 db2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as rx_clkbuf
xt2pb db2 d2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as rx_clkbuf
xt2nb db2 d2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as rx_clkbuf

* stage 3
xs3p d3 d2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ as rx_clkbuf
xs3n d3 d2 vss vss sg13_lv_nmos w=12.8u l=0.13u ng=6 as=3.072p ad=2.432p ps=19.9467u pd=15.08u $ as rx_clkbuf
xs3pb db3 db2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ mirrors xs3p
xs3nb db3 db2 vss vss sg13_lv_nmos w=12.8u l=0.13u ng=6 as=3.072p ad=2.432p ps=19.9467u pd=15.08u $ mirrors xs3n

* tie the phases after stage 3
xt3p d3 db3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ as rx_clkbuf
xt3n d3 db3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u $ as rx_clkbuf
xt3pb db3 d3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ as rx_clkbuf
xt3nb db3 d3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u $ as rx_clkbuf

* output drivers
xs4p out d3 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one 4u finger of the tree's 100u spine driver
xs4n out d3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one 2u finger of the tree's 48u
xs4pb outb db3 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirrors xs4p
xs4nb outb db3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirrors xs4n

* stand in for the rest of the spine driver
xdp vdd d3 vdd vdd sg13_lv_pmos w=96u l=0.13u ng=24 as=19.44p ad=18.24p ps=113.72u pd=105.12u $ gate load of the other 24 PMOS fingers
xdn vss d3 vss vss sg13_lv_nmos w=46u l=0.13u ng=23 as=9.04p ad=9.04p ps=57.04u pd=57.04u $ gate load of the other 23 NMOS fingers
xdpb vdd db3 vdd vdd sg13_lv_pmos w=96u l=0.13u ng=24 as=19.44p ad=18.24p ps=113.72u pd=105.12u $ mirrors xdp
xdnb vss db3 vss vss sg13_lv_nmos w=46u l=0.13u ng=23 as=9.04p ad=9.04p ps=57.04u pd=57.04u $ mirrors xdn

* tie the outputs
xt4p out outb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter of stage 4
xt4n out outb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a quarter of stage 4
xt4pb outb out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter of stage 4
xt4nb outb out vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a quarter of stage 4

* matching meander to the slicers
cw_out out vss 17f
cw_outb outb vss 17f
.ends
