CML divide-by-two at 1 GHz behind its clock buffer
* supplies
vblock vdd_b 0 {vdd}
vload vdd 0 {vdd}
vgnd vss 0 0

* ck1g I from 50 ohm, 50 ps edges, rising at 0.2 ns + k ns
vckp srcp 0 pulse({vdd-0.55} {vdd} 0.2n 50p 50p 450p 1n)
vckn srcn 0 pulse({vdd} {vdd-0.55} 0.2n 50p 50p 450p 1n)
rckp srcp inp 50
rckn srcn inn 50

* reset from 100 ohm, 100 ps edges, released at release + k ns
.param release=0.45n
vrst rsrc 0 pwl(0 {vdd} {4.2n+release} {vdd} {4.3n+release} 0)
rrst rsrc rst 100

* clock buffer with the rest of its load
xbuf inp inn ckp ckn vdd vss cml_clkbuf
* spine, 0.85 mm of TopMetal1 each way from the clock pad
cw_spinebuf_p ckp vss 340f
cw_spinebuf_n ckn vss 340f
* coupling of the two strips, 0.075 fF/um over 1.7 mm less the 16 muxes' 47.4 um, which their
* own wiring holds (drawn pitch, high-capacitance rules)
cc_spinebuf ckp ckn 71f
xmux vdd vss ckp ckn mxp mxn vdd vss cml_mux2
* output wire to the converter, 20 um
cw_mux_outp mxp vss 4f
cw_mux_outn mxn vss 4f
xld ckp ckn vdd vss cml_ckload mult=15

xdut inp inn rst ip in qp qn vdd_b vss cml_div2
* wires to the converters, 25 um each
cw_dut_ip ip vss 5f
cw_dut_in in vss 5f
cw_dut_qp qp vss 5f
cw_dut_qn qn vss 5f

* converters on I and Q
xc2ci ip in ck500i ck500ib vdd vss cml2cmos
xc2cq qp qn ck500q ck500qb vdd vss cml2cmos

.control
* Cap the step at 10 ps. Every figure that a row reads stays within a tenth of its margin of a 1 ps run.
* release while ckp is high
tran 1p 20n 0 10p
let di = v(ip) - v(in)
let dq = v(qp) - v(qn)
meas tran ihigh max v(ip) from=10n to=20n
meas tran ilow min v(ip) from=10n to=20n
meas tran qhigh max v(qp) from=10n to=20n
meas tran qlow min v(qp) from=10n to=20n
meas tran ti1 trig at=0 targ di val=0 rise=1 td=12n
meas tran ti2 trig at=0 targ di val=0 rise=2 td=12n
meas tran tq1 trig at=0 targ dq val=0 rise=1 td=$&ti1
meas tran tfirst trig at=0 targ di val=0 fall=1 td=4.3n
meas tran supply avg i(vblock) from=10n to=20n
meas tran master_tail avg v(xdut.xmaster.tail) from=10n to=20n
meas tran slave_tail avg v(xdut.xslave.tail) from=10n to=20n
let swing = 1000 * min(ihigh - ilow, qhigh - qlow)
let period = 1e9 * (ti2 - ti1)
let spacing = 1e12 * (tq1 - ti1)
let first = floor((tfirst - 4.2n) / 1n)
let current = -1000 * supply
let common_source = min(master_tail, slave_tail)
echo "cml_div2_period_ns = $&period"
echo "cml_div2_swing_mv = $&swing"
echo "cml_div2_iq_spacing_ps = $&spacing"
echo "cml_div2_first_edge_early = $&first"
echo "cml_div2_supply_ma = $&current"
echo "div_common_source_v = $&common_source"

* release while ckn is high
alterparam release=0.85n
reset
tran 1p 8n 0 10p
let di = v(ip) - v(in)
meas tran tlate trig at=0 targ di val=0 fall=1 td=4.3n
let late = floor((tlate - 4.2n) / 1n)
echo "cml_div2_first_edge_late = $&late"
.endc
.end
