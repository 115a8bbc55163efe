CML divider on ck1g beside its clock buffer, input frequency swept
* supplies
vload vdd 0 {vdd}
vgnd vss 0 0

* ck1g I from 50 ohm, 50 ps edges, at fghz, which the bench sets for each run
vckp srcp 0 pulse({vdd-0.55} {vdd} 0.2n 50p 50p {0.5n/fghz-50p} {1n/fghz})
vckn srcn 0 pulse({vdd} {vdd-0.55} 0.2n 50p 50p {0.5n/fghz-50p} {1n/fghz})
rckp srcp inp 50
rckn srcn inn 50

* reset from 100 ohm, released at 1.5 ns
vrst rsrc 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
rrst rsrc rst 100

* clock buffer and its load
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
* the other 15 muxes, drawn, as one instance
xld vdd vss ckp ckn ldp ldn vdd vss cml_mux2 m=15
* their output wires to the converters, 20 um each
cw_ld_outp ldp vss 60f
cw_ld_outn ldn vss 60f

* divider and its converters, on ck1g ahead of the buffer as in the lane
xdut inp inn rst ip in qp qn vdd vss cml_div2
* wires to the converters, 25 um each
cw_dut_ip ip vss 5f
cw_dut_in in vss 5f
cw_dut_qp qp vss 5f
cw_dut_qn qn vss 5f

* the clock's reset converter and the divider's converters, on their own bias as in the lane
xc2crs inp inn ckrs ckrsb vdd vss cml2cmos
xc2ci ip in ck500i ck500ib vdd vss cml2cmos drive=6 stage=3
xc2cq qp qn ck500q ck500qb vdd vss cml2cmos drive=6 stage=3
* spines of ck500 I and Q, 0.85 mm each way
* The serialisers' clock inputs beyond the spines are left out, because two inverter stages of
* the converter keep them off the divider's outputs.
cw_ck500i ck500i vss 340f
cw_ck500q ck500q vss 340f
.end
