rx_vref levels, linearity and settling
.param vref_code=53
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}

* code bits at vref_code, through the logic's output resistance
vb0 b0src 0 {floor(vref_code/1)%2*vdd}
vb1 b1src 0 {floor(vref_code/2)%2*vdd}
vb2 b2src 0 {floor(vref_code/4)%2*vdd}
vb3 b3src 0 {floor(vref_code/8)%2*vdd}
vb4 b4src 0 {floor(vref_code/16)%2*vdd}
vb5 b5src 0 {floor(vref_code/32)%2*vdd}
vb6 b6src 0 {floor(vref_code/64)%2*vdd}
rb0 b0src b0 1k
rb1 b1src b1 1k
rb2 b2src b2 1k
rb3 b3src b3 1k
rb4 b4src b4 1k
rb5 b5src b5 1k
rb6 b6src b6 1k
xdac b0 b1 b2 b3 b4 b5 b6 vref vddq vdd 0 rx_vref

* preamplifier on a quiet pad at the mid-level
vpad padsrc 0 {vddq/2}
rpad padsrc pad 50
rterm pad 0 50
cpad pad 0 200f
xpre pad vref outp outn vdd 0 rx_preamp

* second DAC stepping from code 30 to code 90 at 20 ns, 100 ps edges
.param step_start=20n step_end=20.1n
vs0 s0src 0 pwl(0 {floor(30/1)%2*vdd} {step_start} {floor(30/1)%2*vdd} {step_end} {floor(90/1)%2*vdd})
vs1 s1src 0 pwl(0 {floor(30/2)%2*vdd} {step_start} {floor(30/2)%2*vdd} {step_end} {floor(90/2)%2*vdd})
vs2 s2src 0 pwl(0 {floor(30/4)%2*vdd} {step_start} {floor(30/4)%2*vdd} {step_end} {floor(90/4)%2*vdd})
vs3 s3src 0 pwl(0 {floor(30/8)%2*vdd} {step_start} {floor(30/8)%2*vdd} {step_end} {floor(90/8)%2*vdd})
vs4 s4src 0 pwl(0 {floor(30/16)%2*vdd} {step_start} {floor(30/16)%2*vdd} {step_end} {floor(90/16)%2*vdd})
vs5 s5src 0 pwl(0 {floor(30/32)%2*vdd} {step_start} {floor(30/32)%2*vdd} {step_end} {floor(90/32)%2*vdd})
vs6 s6src 0 pwl(0 {floor(30/64)%2*vdd} {step_start} {floor(30/64)%2*vdd} {step_end} {floor(90/64)%2*vdd})
rs0 s0src s0 1k
rs1 s1src s1 1k
rs2 s2src s2 1k
rs3 s3src s3 1k
rs4 s4src s4 1k
rs5 s5src s5 1k
rs6 s6src s6 1k
xstep s0 s1 s2 s3 s4 s5 s6 sref vddq vdd 0 rx_vref

* its preamplifier sees a quiet pad until 150 ns, then a 1 GHz pattern for the kickback
vspad spadsrc 0 pwl(0 {vddq/2} 150n {vddq/2} 150.05n 0 150.5n 0 150.55n {vddq}
+ 151n {vddq} r=150.05n)
rspad spadsrc spad 50
rsterm spad 0 50
cspad spad 0 200f
xspre spad sref soutp soutn vdd 0 rx_preamp

.control
* settling and kickback
tran 50p 200n
meas tran final avg v(sref) from=130n to=150n
meas tran start avg v(sref) from=10n to=19n
let lsb = (final - start)/60
let settled = abs(v(sref) - final) - lsb
meas tran settle_time when settled=0 fall=last from=20n to=150n
let settle_ns = (settle_time - 20n)*1e9
meas tran kick_max max v(sref) from=170n to=200n
meas tran kick_min min v(sref) from=170n to=200n
meas tran kick_mean avg v(sref) from=170n to=200n
let ripple_mv = (kick_max - kick_min)*1000/2
let shift_mv = (kick_mean - final)*1000
set settle_text = "$&settle_ns"
set ripple_text = "$&ripple_mv"
set shift_text = "$&shift_mv"

* levels at vref_code
op
let level_mv = v(vref)*1000
let supply_v = v(vdd)
* both DACs draw from vddq
let string_ua = -i(vddq)*1e6/2
set level_text = "$&level_mv"
set string_text = "$&string_ua"

* every code, lowest to highest, each bit source set in place
* Skip the direct Newton attempt: the open branches of the switch trees make it fail at every
* code, and going straight to gmin stepping cuts the run time by a third.
option noopiter
set supply = "$&supply_v"
setplot const
let levels = vector(128)
let code = 0
while code < 128
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit5 = floor(code/32) - 2*floor(code/64)
  let bit6 = floor(code/64) - 2*floor(code/128)
  alter vb0 dc = $&bit0*$supply
  alter vb1 dc = $&bit1*$supply
  alter vb2 dc = $&bit2*$supply
  alter vb3 dc = $&bit3*$supply
  alter vb4 dc = $&bit4*$supply
  alter vb5 dc = $&bit5*$supply
  alter vb6 dc = $&bit6*$supply
  op
  let now = v(vref)
  set level = "$&now"
  setplot const
  let levels[code] = $level
  let code = code + 1
end

* end points and steps
let min_mv = levels[0]*1000
let max_mv = levels[127]*1000
let lsb_mv = (max_mv - min_mv)/127
let steps = levels[1,127] - levels[0,126]
let dnl = abs(steps*1000/lsb_mv - 1)
let dnl_max = vecmax(dnl)
let step_min = vecmin(steps)*1000

echo "rx_vref_mv = $level_text"
echo "rx_vref_min_mv = $&min_mv"
echo "rx_vref_max_mv = $&max_mv"
echo "rx_vref_lsb_mv = $&lsb_mv"
echo "rx_vref_dnl_lsb = $&dnl_max"
echo "rx_vref_step_min_mv = $&step_min"
echo "rx_vref_settle_ns = $settle_text"
echo "rx_vref_kick_ripple_mv = $ripple_text"
echo "rx_vref_kick_shift_mv = $shift_text"
echo "rx_vref_string_ua = $string_text"
.endc
.end
