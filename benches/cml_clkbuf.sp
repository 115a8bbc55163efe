CML clock buffer at 1 GHz with the I-side load
* supplies
vblock vdd_b 0 {vdd}
vload vdd 0 {vdd}
vgnd vss 0 0

* clock from 50 ohm, 50 ps edges
vckp srcp 0 pulse({vdd-0.55} {vdd} 0.2n 50p 50p 450p 1n)
vckn srcn 0 pulse({vdd} {vdd-0.55} 0.2n 50p 50p 450p 1n)
rckp srcp inp 50
rckn srcn inn 50

xdut inp inn ckp ckn vdd_b vss cml_clkbuf
* spine, 0.85 mm of TopMetal1 each way from the clock pad
cw_spinedut_p ckp vss 340f
cw_spinedut_n ckn vss 340f
* coupling of the two strips, 0.075 fF/um over 1.7 mm less the 16 muxes' 47.4 um, which their
* own wiring holds (drawn pitch, high-capacitance rules)
cc_spinedut ckp ckn 71f

* divider with its converters and the data mux, held in reset and at a fixed word
xdiv ckp ckn vdd dip din dqp dqn vdd vss cml_div2
* wires to the converters, 25 um each
cw_div_ip dip vss 5f
cw_div_in din vss 5f
cw_div_qp dqp vss 5f
cw_div_qn dqn vss 5f
xc2ci dip din ck500i ck500ib vdd vss cml2cmos
xc2cq dqp dqn ck500q ck500qb vdd vss cml2cmos
xmux vdd vss ckp ckn mxp mxn vdd vss cml_mux2
* output wire to the converter, 20 um
cw_mux_outp mxp vss 4f
cw_mux_outn mxn vss 4f

* 15 replica mux clock inputs
* The spine capacitance sits in this deck and TopMetal1's few ohms are left out, so the
* buffer outputs stand for the far end of the spine.
xld ckp ckn vdd vss cml_ckload mult=15

* converter for the reset flops
xc2c ckp ckn ckrs ckrsb vdd vss cml2cmos

.control
* Cap the step at 5 ps. It reads the swing 2 to 4 mV below a 1 ps run at a third of the cost.
tran 1p 10n 0 5p
let mid = v(vdd)[0] - 0.275
let diff = v(ckp) - v(ckn)
meas tran high max v(ckp) from=5n to=10n
meas tran low min v(ckp) from=5n to=10n
meas tran highn max v(ckn) from=5n to=10n
meas tran lown min v(ckn) from=5n to=10n
meas tran rise1 trig at=0 targ diff val=0 rise=6
meas tran fall1 trig at=0 targ diff val=0 fall=6
meas tran rise2 trig at=0 targ diff val=0 rise=7
meas tran supply avg i(vblock) from=5n to=10n
meas tran tin trig at=0 targ v(inp) val=$&mid rise=6
let swing = 1000 * (high - low)
let worst_swing = 1000 * min(high - low, highn - lown)
let duty = 100 * (fall1 - rise1) / (rise2 - rise1)
let delay = 1e12 * (rise1 - tin)
let current = -1000 * supply
echo "cml_clkbuf_swing_mv = $&swing"
echo "clkbuf_swing_mv = $&worst_swing"
echo "cml_clkbuf_duty_pct = $&duty"
echo "cml_clkbuf_delay_ps = $&delay"
echo "cml_clkbuf_supply_ma = $&current"
.endc
.end
