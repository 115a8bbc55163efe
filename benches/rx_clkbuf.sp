rx_clkbuf testbench
* The tree carries its whole lane load. The data slicers see a held word, so only the clock
* path switches. Duty and phase errors are the tree's own, taken against its input pins.

* supplies
vvdd vdd 0 {vdd}
vtree vtree 0 {vdd}
vdout douts 0 {vdd}
rdout douts dout 200
rdoutb doutb 0 200

* rx_limit stand-in, bench edges through two inverters a phase
* The second inverter is the size of rx_limit's output drivers.
vsrc srcs 0 pulse(0 {vdd} 0.2n 60p 60p 0.44n 1n)
vsrcb srcbs 0 pulse({vdd} 0 0.2n 60p 60p 0.44n 1n)
rsrc srcs src 50
rsrcb srcbs srcb 50
xsp mid src vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn mid src 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbp midb srcb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsbn midb srcb 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop in mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xon in mid 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xobp inb midb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xobn inb midb 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* device under test
xtree in inb ckrx ckrxb vtree 0 rx_clkbuf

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

.control
* Cap the step at 10 ps. Every figure that a row reads stays within a tenth of its margin of a 2 ps run.
tran 2p 5.5n 0 10p
let half = v(vdd)[0]/2

* insertion delay, in to ckrx
meas tran rise_delay trig v(in) val=$&half rise=4 targ v(ckrx) val=$&half rise=4
meas tran fall_delay trig v(in) val=$&half fall=4 targ v(ckrx) val=$&half fall=4
let delay = (rise_delay + fall_delay)/2*1e12

* high time of each output against that of its input, periods 4 and 5
meas tran in_high4 trig v(in) val=$&half rise=4 targ v(in) val=$&half fall=4
meas tran in_high5 trig v(in) val=$&half rise=5 targ v(in) val=$&half fall=5
meas tran inb_high4 trig v(inb) val=$&half rise=3 targ v(inb) val=$&half fall=4
meas tran inb_high5 trig v(inb) val=$&half rise=4 targ v(inb) val=$&half fall=5
meas tran high4 trig v(ckrx) val=$&half rise=4 targ v(ckrx) val=$&half fall=4
meas tran high5 trig v(ckrx) val=$&half rise=5 targ v(ckrx) val=$&half fall=5
meas tran high_b4 trig v(ckrxb) val=$&half rise=3 targ v(ckrxb) val=$&half fall=4
meas tran high_b5 trig v(ckrxb) val=$&half rise=4 targ v(ckrxb) val=$&half fall=5
let duty_error = max(max(abs(high4 - in_high4), abs(high5 - in_high5)), max(abs(high_b4 - inb_high4), abs(high_b5 - inb_high5)))*1e12

* ckrx rising to ckrxb rising, the two sampling edges
meas tran in_phase trig v(in) val=$&half rise=4 targ v(inb) val=$&half rise=4
meas tran phase trig v(ckrx) val=$&half rise=4 targ v(ckrxb) val=$&half rise=4
let phase_error = abs(phase - in_phase)*1e12

* input's own duty error, for reference
meas tran in_period trig v(in) val=$&half rise=4 targ v(in) val=$&half rise=5
let input_duty_error = max(abs(in_high4 - in_period/2), abs(inb_high4 - in_period/2))*1e12

* edges at the loads, 10 to 90%
let low = v(vdd)[0]*0.1
let high_level = v(vdd)[0]*0.9
meas tran edge_rise trig v(ckrx) val=$&low td=3n rise=1 targ v(ckrx) val=$&high_level td=3n rise=1
meas tran edge_fall trig v(ckrx) val=$&high_level td=3.6n fall=1 targ v(ckrx) val=$&low td=3.6n fall=1
let edge = max(edge_rise, edge_fall)*1e12

* supply current
meas tran supply avg i(vtree) from=3.2n to=5.2n
let supply_ua = -supply*1e6

echo "rx_clkbuf_delay_ps = $&delay"
echo "rx_clkbuf_duty_error_ps = $&duty_error"
echo "rx_clkbuf_phase_error_ps = $&phase_error"
echo "rx_clkbuf_input_duty_error_ps = $&input_duty_error"
echo "rx_clkbuf_edge_ps = $&edge"
echo "rx_clkbuf_supply_ua = $&supply_ua"
.endc
.end
