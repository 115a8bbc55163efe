CML divider on ck1g beside its clock buffer, input frequency swept
* supplies
vload vdd 0 {vdd}
vgnd vss 0 0

* ck1g I from 50 ohm, 50 ps edges, at fghz
.param fghz=1.0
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

* The converters are not drawn, so the clock's reset converter and the divider's two converters load
* their nets with the converter's input stage: the 4 um pair, its 2 um diode loads and the 0.6 mA tail.
xmrsp rsn inp rstail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrsn rsp inn rstail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrsdn rsn rsn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrsdp rsp rsp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
irstail rstail vss 0.6m
xmcip cin ip citail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcin cip in citail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcidn cin cin vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcidp cip cip vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
icitail citail vss 0.6m
xmcqp cqn qp cqtail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcqn cqp qn cqtail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcqdn cqn cqn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcqdp cqp cqp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
icqtail cqtail vss 0.6m

.control
* Each frequency runs 6 settling and 15 counted input periods. The divider passes when I crosses
* +0.2 V rising and -0.2 V falling 7 or 8 times each in the count; fmax_ghz is the highest
* frequency below which every listed one passes.
set fmax = 0
set failed = 0
foreach f 1.0 1.5 2.0 2.5 3.0 3.5 4.0
  alterparam fghz=$f
  reset
  let per = 1e-9 / $f
  let start = 2n + 6 * per
  let stop = start + 15 * per
  let step = per / 40
  tran $&step $&stop 0 $&step
  let out = v(ip) - v(in)
  let high = out gt 0.2
  let low = out lt -0.2
  let last = length(out) - 1
  let before = length(out) - 2
  let window = time[1,$&last] gt start
  let ups = mean((high[1,$&last] gt high[0,$&before]) * window) * last
  let downs = mean((low[1,$&last] gt low[0,$&before]) * window) * last
  let good = (abs(ups - 7.5) lt 0.6) * (abs(downs - 7.5) lt 0.6) * ($failed eq 0)
  if good
    set fmax = $f
  else
    set failed = 1
  end
end
echo "fmax_ghz = $fmax"

* swing and I to Q spacing at 1 GHz, after 10 ns of settling
alterparam fghz=1.0
reset
tran 2p 20n
let di = v(ip) - v(in)
let dq = v(qp) - v(qn)
meas tran ihigh max v(ip) from=10n to=20n
meas tran ilow min v(ip) from=10n to=20n
meas tran qhigh max v(qp) from=10n to=20n
meas tran qlow min v(qp) from=10n to=20n
meas tran ti1 trig at=0 targ di val=0 rise=1 td=12n
meas tran tq1 trig at=0 targ dq val=0 rise=1 td=$&ti1
let swing = 1000 * min(ihigh - ilow, qhigh - qlow)
let spacing = 1e12 * (tq1 - ti1)
echo "swing_mv = $&swing"
echo "iq_spacing_ps = $&spacing"
.endc
.end
