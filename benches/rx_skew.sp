rx_dbuf against rx_clkbuf
* One pair of bench edges drives both blocks, each through its own rx_limit stand-in and into
* its lane load. A 1 GHz square wave is the 1010 pattern at 2 Gb/s on the data side.

* supplies
vvdd vdd 0 {vdd}
vtree vtree 0 {vdd}
vdata vdata 0 {vdd}

* bench edges
vsrc srcs 0 pulse(0 {vdd} 0.2n 60p 60p 0.44n 1n)
vsrcb srcbs 0 pulse({vdd} 0 0.2n 60p 60p 0.44n 1n)
rsrc srcs src 50
rsrcb srcbs srcb 50

* rx_limit stand-ins, two inverters a phase for each block
* The second inverter is the size of rx_limit's output drivers.
xcsp cmid src vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcsn cmid src 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcsbp cmidb srcb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcsbn cmidb srcb 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcop in cmid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcon in cmid 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xcobp inb cmidb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcobn inb cmidb 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xdsp dmid src vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdsn dmid src 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdsbp dmidb srcb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdsbn dmidb srcb 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdop din dmid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdon din dmid 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xdobp dinb dmidb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdobn dinb dmidb 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* clock tree
xtree in inb ckrx ckrxb vtree 0 rx_clkbuf

* data delay
xdbuf din dinb dout doutb vdata 0 rx_dbuf

* slicers, one real on each phase and the other 15 wires' clock inputs as one replica each
xslice_e dout doutb ckrx de deb vdd 0 rx_slicer
xslice_o dout doutb ckrxb do dob vdd 0 rx_slicer
xckl ckrx vdd 0 rx_ckload mult=15
xckbl ckrxb vdd 0 rx_ckload mult=15

* deserialiser clock inputs (des2to8 and its 15 replicas), reset synchroniser and first divider on ckrx
xdesl ckrx 0 0 vdd 0 des_ckload mult=16
vrstin rstins 0 pwl(0 {vdd} 1.1n {vdd} 1.15n 0)
rrstin rstins rstin 1k
xsync ckrx rstin rst vdd 0 rst_sync
xdiv500 ckrx rst ck500r ck500rb vdd 0 cmos_div2

* slicer outputs into des2to8 inputs and 50 um of wire
xdep dei de vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xden dei de 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdop2 doi do vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdon2 doi do 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_de de 0 10f
cw_do do 0 10f

.control
* Cap the step at 10 ps. Every figure that a row reads stays within a tenth of its margin of a 2 ps run.
tran 2p 5.5n 0 10p
let half = v(vdd)[0]/2

* insertion delay of each block, periods 4 and 5
meas tran clock_rise4 trig v(in) val=$&half rise=4 targ v(ckrx) val=$&half rise=4
meas tran clock_fall4 trig v(in) val=$&half fall=4 targ v(ckrx) val=$&half fall=4
meas tran data_rise4 trig v(din) val=$&half rise=4 targ v(dout) val=$&half rise=4
meas tran data_fall4 trig v(din) val=$&half fall=4 targ v(dout) val=$&half fall=4
meas tran clock_rise5 trig v(in) val=$&half rise=5 targ v(ckrx) val=$&half rise=5
meas tran clock_fall5 trig v(in) val=$&half fall=5 targ v(ckrx) val=$&half fall=5
meas tran data_rise5 trig v(din) val=$&half rise=5 targ v(dout) val=$&half rise=5
meas tran data_fall5 trig v(din) val=$&half fall=5 targ v(dout) val=$&half fall=5
let clock_delay = (clock_rise4 + clock_fall4)/2*1e12
let data_delay = (data_rise4 + data_fall4)/2*1e12
let skew4 = max(abs(data_rise4 - clock_rise4), abs(data_fall4 - clock_fall4))
let skew5 = max(abs(data_rise5 - clock_rise5), abs(data_fall5 - clock_fall5))
let skew = max(skew4, skew5)*1e12

echo "rx_skew_clock_delay_ps = $&clock_delay"
echo "rx_skew_data_delay_ps = $&data_delay"
echo "rx_dbuf_skew_ps = $&skew"
.endc
.end
