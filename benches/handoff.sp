Serialiser hand-off on the transmit clock chain
vdd vdd 0 {vdd}
vss vss 0 0

* ck1g I and Q, CML levels through 50 ohm with 60 ps edges, I rising at 0.2 ns + k ns and Q 250 ps later
vcip scip 0 pulse({vdd-0.55} {vdd} 0.2n 60p 60p 440p 1n)
vcin scin 0 pulse({vdd} {vdd-0.55} 0.2n 60p 60p 440p 1n)
vcqp scqp 0 pulse({vdd-0.55} {vdd} 0.45n 60p 60p 440p 1n)
vcqn scqn 0 pulse({vdd} {vdd-0.55} 0.45n 60p 60p 440p 1n)
rcip scip ckip 50
rcin scin ckin 50
rcqp scqp ckqp 50
rcqn scqn ckqn 50

* mux clock selectors at 2 Gb/s, mode pin low: I to the data mux's buffer, Q to the clock mux's
xseli ckip ckin ckqp ckqn vss cksi_p cksi_n vdd vss cml_clksel
xselq ckqp ckqn ckin ckip vss cksq_p cksq_n vdd vss cml_clksel

* clock buffers with the loads they have in the lane
xckbi cksi_p cksi_n ck1i_p ck1i_n vdd vss cml_clkbuf
* spine, 0.85 mm of TopMetal1 each way from the clock pad
cw_spineckbi_p ck1i_p vss 340f
cw_spineckbi_n ck1i_n vss 340f
* coupling of the two strips, 0.075 fF/um over 1.7 mm less the 16 muxes' 47.4 um, which their
* own wiring holds (drawn pitch, high-capacitance rules)
cc_spineckbi ck1i_p ck1i_n 71f
xckbq cksq_p cksq_n ck1q_p ck1q_n vdd vss cml_clkbuf
* spine, 0.85 mm of TopMetal1 each way from the clock pad
cw_spineckbq_p ck1q_p vss 340f
cw_spineckbq_n ck1q_n vss 340f
* coupling of the two strips, 0.075 fF/um over 1.7 mm less the 16 muxes' 47.4 um, which their
* own wiring holds (drawn pitch, high-capacitance rules)
cc_spineckbq ck1q_p ck1q_n 71f
xldi ck1i_p ck1i_n vdd vss cml_ckload mult=15
xldq ck1q_p ck1q_n vdd vss cml_ckload mult=15
xmuxc vdd vss ck1q_p ck1q_n sc_p sc_n vdd vss cml_mux2
* output wire to the converter, 20 um
cw_muxc_outp sc_p vss 4f
cw_muxc_outn sc_n vss 4f
xc2cc sc_p sc_n scc sccb vdd vss cml2cmos

* reset released on a CMOS copy of the divider's clock
vrst srst 0 pwl(0 {vdd} 1.75n {vdd} 1.85n 0)
rrst srst rstin 100
xc2crs ckqn ckqp ckrs ckrsb vdd vss cml2cmos
xsync ckrs rstin rst vdd vss rst_sync

* divider chain on the inverted Q phase of ck1g ahead of its buffer, ck500 I and Q and ck250 on their 1.7 mm spines with 15
* other serialisers' clock inputs
xdiv ckqn ckqp rst d5i_p d5i_n d5q_p d5q_n vdd vss cml_div2
* wires to the converters, 25 um each
cw_div_ip d5i_p vss 5f
cw_div_in d5i_n vss 5f
cw_div_qp d5q_p vss 5f
cw_div_qn d5q_n vss 5f
xc2ci d5i_p d5i_n ck500i ck500ib vdd vss cml2cmos drive=6 stage=3
xc2cq d5q_p d5q_n ck500q ck500qb vdd vss cml2cmos drive=6 stage=3
xd250 ck500i rst ck250 ck250b vdd vss cmos_div2
xd125 ck250 rst ck125 ck125b vdd vss cmos_div2
xlds ck250 ck500i ck500q vdd vss ser_ckload mult=15
cw_ck500i ck500i vss 340f
cw_ck500q ck500q vss 340f
cw_ck250 ck250 vss 340f

* words 01010001 11100100 01011001 11111110 (d0 first), changing midway between ck250 rising edges
* The divider chain's first ck250 rise comes 5.8 to 6.3 ns after the start over the corners, so the
* words change at 8.2 ns + 4k ns.
.param t1=8.15n t2=12.15n t3=16.15n t4=20.15n
vd0 s0 0 pwl(0 0 {t2} 0 {t2+0.1n} {vdd} {t3} {vdd} {t3+0.1n} 0 {t4} 0 {t4+0.1n} {vdd})
vd1 s1 0 pwl(0 0 {t1} 0 {t1+0.1n} {vdd})
vd2 s2 0 pwl(0 0 {t2} 0 {t2+0.1n} {vdd} {t3} {vdd} {t3+0.1n} 0 {t4} 0 {t4+0.1n} {vdd})
vd3 s3 0 pwl(0 0 {t1} 0 {t1+0.1n} {vdd} {t2} {vdd} {t2+0.1n} 0 {t3} 0 {t3+0.1n} {vdd})
vd4 s4 0 pwl(0 0 {t3} 0 {t3+0.1n} {vdd})
vd5 s5 0 pwl(0 0 {t2} 0 {t2+0.1n} {vdd} {t3} {vdd} {t3+0.1n} 0 {t4} 0 {t4+0.1n} {vdd})
vd6 s6 0 pwl(0 0 {t4} 0 {t4+0.1n} {vdd})
vd7 s7 0 pwl(0 0 {t1} 0 {t1+0.1n} {vdd} {t2} {vdd} {t2+0.1n} 0 {t3} 0 {t3+0.1n} {vdd} {t4} {vdd} {t4+0.1n} 0)
rd0 s0 d0 100
rd1 s1 d1 100
rd2 s2 d2 100
rd3 s3 d3 100
rd4 s4 d4 100
rd5 s5 d5 100
rd6 s6 d6 100
rd7 s7 d7 100

* serialiser, data mux and the mux's next stage
xser d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500i ck500q rst q0 q1 vdd vss ser_cmos8to2
xmux q0 q1 ck1i_p ck1i_n outp outn vdd vss cml_mux2
* output wire to the converter, 20 um
cw_mux_outp outp vss 4f
cw_mux_outn outn vss 4f
xconv outp outn out outb vdd vss cml2cmos
xpre out pug pdg vdd vss tx_predrv
cpug pug vss 0.6p
cpdg pdg vss 0.6p

.control
tran 5p 32n 0 10p
let half = v(vdd)[0] / 2
meas tran first_rise when v(ck250)=$&half rise=1
set first_rise = "$&first_rise"

* crossing instants after 9 ns: latch 0 closes as ckp rises and latch 1 as it falls
linearize v(ck1i_p) v(ck1i_n) v(q0) v(q1) v(outp) v(outn) v(vdd)
let half = v(vdd)[0] / 2
let step = time[1] - time[0]
let size = length(time)
let vck = v(ck1i_p) - v(ck1i_n)
let close0 = vector(40)
let close1 = vector(40)
let edges0 = vector(60)
let edges1 = vector(60)
let count0 = 0
let count1 = 0
let data0 = 0
let data1 = 0
let i = floor((9n - time[0]) / step)
while i lt size - 1
  let a = vck[i]
  let b = vck[i + 1]
  if a * b lt 0
    if b gt 0
      let close0[count0] = time[i] + step * a / (a - b)
      let count0 = count0 + 1
    else
      let close1[count1] = time[i] + step * a / (a - b)
      let count1 = count1 + 1
    end
  end
  let a = v(q0)[i] - half
  let b = v(q0)[i + 1] - half
  if a * b lt 0
    let edges0[data0] = time[i] + step * a / (a - b)
    let data0 = data0 + 1
  end
  let a = v(q1)[i] - half
  let b = v(q1)[i + 1] - half
  if a * b lt 0
    let edges1[data1] = time[i] + step * a / (a - b)
    let data1 = data1 + 1
  end
  let i = i + 1
end

* every q0 edge against the closing edges of latch 0 on either side, q1 against latch 1
let setup = 1
let hold = 1
let k = 0
while k lt data0
  let before = -1
  let after = -1
  let j = 0
  while j lt count0
    if close0[j] lt edges0[k]
      let before = close0[j]
    end
    if (close0[j] gt edges0[k]) and (after lt 0)
      let after = close0[j]
    end
    let j = j + 1
  end
  if (before gt 0) and (after gt 0)
    let hold = min(hold, edges0[k] - before)
    let setup = min(setup, after - edges0[k])
  end
  let k = k + 1
end
let k = 0
while k lt data1
  let before = -1
  let after = -1
  let j = 0
  while j lt count1
    if close1[j] lt edges1[k]
      let before = close1[j]
    end
    if (close1[j] gt edges1[k]) and (after lt 0)
      let after = close1[j]
    end
    let j = j + 1
  end
  if (before gt 0) and (after gt 0)
    let hold = min(hold, edges1[k] - before)
    let setup = min(setup, after - edges1[k])
  end
  let k = k + 1
end

* serial order on outp, sampled 300 ps after each clock edge, at the best of 16 bit offsets
* Bits from 10.15 ns on are searched, which covers the chain's latency at every corner.
compose expect values 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 1 1 1 1 1 0
let start = 0
let j = 0
while j lt count0
  if (close0[j] gt 10.15n) and (start eq 0)
    let start = close0[j] + 300p
  end
  let j = j + 1
end
let errors = 24
let offset = 0
while offset lt 16
  let wrong = 0
  let k = 0
  while k lt 24
    let index = floor((start + (offset + k) * 0.5n - time[0]) / step + 0.5)
    let bit = (v(outp)[index] - v(outn)[index]) gt 0
    if bit ne expect[k]
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  let errors = min(errors, wrong)
  let offset = offset + 1
end

let edges = data0 + data1
let setup_ps = setup * 1e12
let hold_ps = hold * 1e12
let first_rise_ns = $first_rise * 1e9
echo "handoff_ck250_first_rise_ns = $&first_rise_ns"
echo "handoff_data_edges = $&edges"
echo "handoff_bit_errors = $&errors"
echo "handoff_setup_ps = $&setup_ps"
echo "handoff_hold_ps = $&hold_ps"
.endc
.end
