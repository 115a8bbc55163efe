rx_dbuf testbench
* A 1010 pattern at 2 Gb/s drives the delay into both slicers' data inputs. The slicer clocks
* are bench sources, late enough in each bit that their kickback misses the data edges.

* supplies
vvdd vdd 0 {vdd}
vdata vdata 0 {vdd}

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
xdbuf in inb out outb vdata 0 rx_dbuf

* both slicers on bench clocks
vck cks 0 pulse(0 {vdd} 0.7n 80p 80p 0.42n 1n)
vckb ckbs 0 pulse({vdd} 0 0.7n 80p 80p 0.42n 1n)
rck cks ck 50
rckb ckbs ckb 50
xslice_e out outb ck de deb vdd 0 rx_slicer
xslice_o out outb ckb do dob vdd 0 rx_slicer
cw_de de 0 10f
cw_do do 0 10f

.control
tran 2p 5.5n
let half = v(vdd)[0]/2

* insertion delay, periods 4 and 5
meas tran rise_delay4 trig v(in) val=$&half rise=4 targ v(out) val=$&half rise=4
meas tran fall_delay4 trig v(in) val=$&half fall=4 targ v(out) val=$&half fall=4
meas tran rise_delay5 trig v(in) val=$&half rise=5 targ v(out) val=$&half rise=5
meas tran fall_delay5 trig v(in) val=$&half fall=5 targ v(out) val=$&half fall=5
meas tran rise_delay_b trig v(inb) val=$&half rise=4 targ v(outb) val=$&half rise=4
meas tran fall_delay_b trig v(inb) val=$&half fall=4 targ v(outb) val=$&half fall=4
let delay = (rise_delay4 + fall_delay4)/2*1e12
let duty_error = max(max(abs(rise_delay4 - fall_delay4), abs(rise_delay5 - fall_delay5)), abs(rise_delay_b - fall_delay_b))*1e12

* edges at the slicers, 10 to 90%
let low = v(vdd)[0]*0.1
let high_level = v(vdd)[0]*0.9
meas tran edge_rise trig v(out) val=$&low td=3n rise=1 targ v(out) val=$&high_level td=3n rise=1
meas tran edge_fall trig v(out) val=$&high_level td=3.8n fall=1 targ v(out) val=$&low td=3.8n fall=1
let edge = max(edge_rise, edge_fall)*1e12

* supply current
meas tran supply avg i(vdata) from=3.2n to=5.2n
let supply_ua = -supply*1e6

echo "rx_dbuf_delay_ps = $&delay"
echo "rx_dbuf_duty_error_ps = $&duty_error"
echo "rx_dbuf_edge_ps = $&edge"
echo "rx_dbuf_supply_ua = $&supply_ua"
.endc
.end
