ser_cmos8to2 unit deck
vdd vdd 0 {vdd}
vss vss 0 0

* CMOS clocks as from the converters and divider, 60 ps edges through 100 ohm
* ck250 trails ck500i by 300 ps, about the divider's delay at the typical corner
vck500i si 0 pulse(0 {vdd} 0.49n 60p 60p 940p 2n)
vck500q sq 0 pulse(0 {vdd} 0.99n 60p 60p 940p 2n)
vck250 s250 0 pulse(0 {vdd} 2.79n 60p 60p 1940p 4n)
rck500i si ck500i 100
rck500q sq ck500q 100
rck250 s250 ck250 100

* reset released well clear of a ck250 edge
vrst srst 0 pwl(0 {vdd} 1.75n {vdd} 1.85n 0)
rrst srst rst 100

* words 01010001 11100100 01011001 11111110 (d0 first), changing midway between ck250 rising edges
vd0 s0 0 pwl(0 0 8.55n 0 8.65n {vdd} 12.55n {vdd} 12.65n 0 16.55n 0 16.65n {vdd})
vd1 s1 0 pwl(0 0 4.55n 0 4.65n {vdd})
vd2 s2 0 pwl(0 0 8.55n 0 8.65n {vdd} 12.55n {vdd} 12.65n 0 16.55n 0 16.65n {vdd})
vd3 s3 0 pwl(0 0 4.55n 0 4.65n {vdd} 8.55n {vdd} 8.65n 0 12.55n 0 12.65n {vdd})
vd4 s4 0 pwl(0 0 12.55n 0 12.65n {vdd})
vd5 s5 0 pwl(0 0 8.55n 0 8.65n {vdd} 12.55n {vdd} 12.65n 0 16.55n 0 16.65n {vdd})
vd6 s6 0 pwl(0 0 16.55n 0 16.65n {vdd})
vd7 s7 0 pwl(0 0 4.55n 0 4.65n {vdd} 8.55n {vdd} 8.65n 0 12.55n 0 12.65n {vdd} 16.55n {vdd} 16.65n 0)
rd0 s0 d0 100
rd1 s1 d1 100
rd2 s2 d2 100
rd3 s3 d3 100
rd4 s4 d4 100
rd5 s5 d5 100
rd6 s6 d6 100
rd7 s7 d7 100

* separate supply so that the serialiser current is read alone
vdds vdds 0 {vdd}
xdut d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500i ck500q rst q0 q1 vdds vss ser_cmos8to2

* next stage, the CML mux on a 1 GHz clock
vckp sckp 0 pulse({vdd-0.55} {vdd} 0.2n 50p 50p 450p 1n)
vckn sckn 0 pulse({vdd} {vdd-0.55} 0.2n 50p 50p 450p 1n)
rckp sckp ckp 50
rckn sckn ckn 50
xmux q0 q1 ckp ckn outp outn vdd vss cml_mux2
* output wire to the converter, 20 um
cw_mux_outp outp vss 4f
cw_mux_outn outn vss 4f
xconv outp outn out outb vdd vss cml2cmos

.control
tran 20p 26n
meas tran supply avg i(vdds) from=9n to=25n
let half = v(vdd) / 2
meas tran ck_edge when v(ck500i)=half rise=1 td=12.4n
meas tran q0_edge when v(q0)=half rise=1 td=12.4n
let clk_to_q_ps = (q0_edge - ck_edge) * 1e12
let supply_ua = -supply * 1e6
set clk_to_q_ps = $&clk_to_q_ps
set supply_ua = $&supply_ua

* sample q0 and q1 in the middle of every 1 ns bit
linearize v(q0) v(q1) v(vdd)
compose expect0 values 0 0 0 0 1 1 0 0 0 0 1 0 1 1 1 1
compose expect1 values 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0
let threshold = v(vdd)[0] / 2
let errors = 0
let k = 0
while k < 16
  let index0 = floor((9.12e-9 + k * 1e-9) / 20e-12)
  let index1 = floor((9.62e-9 + k * 1e-9) / 20e-12)
  let level0 = v(q0)[index0]
  let level1 = v(q1)[index1]
  let bit0 = 0
  let bit1 = 0
  if level0 > threshold
    let bit0 = 1
  end
  if level1 > threshold
    let bit1 = 1
  end
  if bit0 ne expect0[k]
    let errors = errors + 1
  end
  if bit1 ne expect1[k]
    let errors = errors + 1
  end
  let k = k + 1
end

echo "ser_cmos8to2_bit_errors = $&errors"
echo "ser_cmos8to2_clk_to_q_ps = $clk_to_q_ps"
echo "ser_cmos8to2_supply_ua = $supply_ua"
.endc
.end
