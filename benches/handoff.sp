CMOS to CML hand-off
vdd vdd 0 {vdd}
vss vss 0 0

* ck1g I, 50 ps edges through 50 ohm
vckp sckp 0 pulse({vdd-0.55} {vdd} 0.2n 50p 50p 450p 1n)
vckn sckn 0 pulse({vdd} {vdd-0.55} 0.2n 50p 50p 450p 1n)
rckp sckp ckp 50
rckn sckn ckn 50

* CML divider I and Q, 50 ps after the ck1g rising and falling edges (estimated cml_div2 delay)
.param divider_delay=50p
vip sip 0 pulse({vdd-0.55} {vdd} {0.2n+divider_delay} 50p 50p 950p 2n)
vin sin 0 pulse({vdd} {vdd-0.55} {0.2n+divider_delay} 50p 50p 950p 2n)
vqp sqp 0 pulse({vdd-0.55} {vdd} {0.7n+divider_delay} 50p 50p 950p 2n)
vqn sqn 0 pulse({vdd} {vdd-0.55} {0.7n+divider_delay} 50p 50p 950p 2n)
rip sip ip 50
rin sin in 50
rqp sqp qp 50
rqn sqn qn 50

* converters to CMOS ck500i and ck500q
xconvi ip in ck500i ck500ib vdd vss cml2cmos
xconvq qp qn ck500q ck500qb vdd vss cml2cmos

* ck250 from the project's static divider on ck500i
xdiv ck500i rst ck250 ck250b vdd vss cmos_div2

* reset released between ck500i rising edges, so ck250 first rises at about 2.8 ns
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

* serialiser, mux and the mux's next stage
xser d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500i ck500q rst q0 q1 vdd vss ser_cmos8to2
xmux q0 q1 ckp ckn outp outn vdd vss cml_mux2
xconv outp outn out outb vdd vss cml2cmos
xpre out pug pdg vdd vss tx_predrv
cpug pug vss 0.6p
cpdg pdg vss 0.6p

.control
tran 20p 26n
let vck = v(ckp) - v(ckn)

* closing edges: latch 0 on ckp rising, latch 1 on ckp falling
meas tran close0 when vck=0 rise=1 td=9n
meas tran close1 when vck=0 fall=1 td=9n

set close0 = $&close0
set close1 = $&close1
linearize v(q0) v(q1) v(outp) v(outn) v(vdd)
let close0 = $close0
let close1 = $close1
let step = 20e-12
let period = 1e-9
let threshold = v(vdd)[0] / 2
let first = floor(9e-9 / step)
let last = floor(25.5e-9 / step)

* every data edge against its latch's closing edges
let setup = period
let hold = period
let edges = 0
let i = first
while i < last
  let a0 = v(q0)[i] - threshold
  let b0 = v(q0)[i + 1] - threshold
  if a0 * b0 < 0
    let te = (i + a0 / (a0 - b0)) * step
    let phase = (te - close0) - floor((te - close0) / period) * period
    if phase < hold
      let hold = phase
    end
    if period - phase < setup
      let setup = period - phase
    end
    let edges = edges + 1
  end
  let a1 = v(q1)[i] - threshold
  let b1 = v(q1)[i + 1] - threshold
  if a1 * b1 < 0
    let te = (i + a1 / (a1 - b1)) * step
    let phase = (te - close1) - floor((te - close1) / period) * period
    if phase < hold
      let hold = phase
    end
    if period - phase < setup
      let setup = period - phase
    end
    let edges = edges + 1
  end
  let i = i + 1
end

* serial order on outp
compose expect values 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 1 1 1 1 1 0
let errors = 0
let k = 0
while k < 32
  let index = floor((9.525e-9 + k * 0.5e-9) / step)
  let level = v(outp)[index] - v(outn)[index]
  let bit = 0
  if level > 0
    let bit = 1
  end
  if bit ne expect[k]
    let errors = errors + 1
  end
  let k = k + 1
end

let setup_ps = setup * 1e12
let hold_ps = hold * 1e12
echo "handoff_data_edges = $&edges"
echo "handoff_bit_errors = $&errors"
echo "handoff_setup_ps = $&setup_ps"
echo "handoff_hold_ps = $&hold_ps"
.endc
.end
