Pre-driver and driver pad edges
* codes, overridden from codes.toml by the lane
.param pu_code=51 pd_code=51

* code bits, LSB first
.param pu0={floor(pu_code/1)-2*floor(pu_code/2)} pu1={floor(pu_code/2)-2*floor(pu_code/4)}
.param pu2={floor(pu_code/4)-2*floor(pu_code/8)} pu3={floor(pu_code/8)-2*floor(pu_code/16)}
.param pu4={floor(pu_code/16)-2*floor(pu_code/32)} pu5={floor(pu_code/32)-2*floor(pu_code/64)}
.param pu6={floor(pu_code/64)-2*floor(pu_code/128)}
.param pd0={floor(pd_code/1)-2*floor(pd_code/2)} pd1={floor(pd_code/2)-2*floor(pd_code/4)}
.param pd2={floor(pd_code/4)-2*floor(pd_code/8)} pd3={floor(pd_code/8)-2*floor(pd_code/16)}
.param pd4={floor(pd_code/16)-2*floor(pd_code/32)} pd5={floor(pd_code/32)-2*floor(pd_code/64)}
.param pd6={floor(pd_code/64)-2*floor(pd_code/128)}

* supplies, one source per block for its current
vpre vdd_pre 0 {vdd}
vdrv vdd_drv 0 {vdd}
vddq vddq 0 {vddq}
vesd vdd_esd 0 {vdd}

* static code bits through 1k
vpu0 spu0 0 {pu0*vdd}
vpu1 spu1 0 {pu1*vdd}
vpu2 spu2 0 {pu2*vdd}
vpu3 spu3 0 {pu3*vdd}
vpu4 spu4 0 {pu4*vdd}
vpu5 spu5 0 {pu5*vdd}
vpu6 spu6 0 {pu6*vdd}
vpd0 spd0 0 {pd0*vdd}
vpd1 spd1 0 {pd1*vdd}
vpd2 spd2 0 {pd2*vdd}
vpd3 spd3 0 {pd3*vdd}
vpd4 spd4 0 {pd4*vdd}
vpd5 spd5 0 {pd5*vdd}
vpd6 spd6 0 {pd6*vdd}
rpu0 spu0 pu0 1k
rpu1 spu1 pu1 1k
rpu2 spu2 pu2 1k
rpu3 spu3 pu3 1k
rpu4 spu4 pu4 1k
rpu5 spu5 pu5 1k
rpu6 spu6 pu6 1k
rpd0 spd0 pd0 1k
rpd1 spd1 pd1 1k
rpd2 spd2 pd2 1k
rpd3 spd3 pd3 1k
rpd4 spd4 pd4 1k
rpd5 spd5 pd5 1k
rpd6 spd6 pd6 1k

* Data at 2 Gb/s from 1 ns, with long runs, isolated bits and a transition density near 0.5:
* 1111111 0000000 0010110 1010101 1111101 0000010 0110100 1010
* The source stands in for cml2cmos (30 ps edges through 100 ohm).
vin source 0 pwl(0 0 1n 0 1.03n {vdd} 4.5n {vdd} 4.53n 0 9n 0 9.03n {vdd} 9.5n {vdd} 9.53n 0
+ 10n 0 10.03n {vdd} 11n {vdd} 11.03n 0 11.5n 0 11.53n {vdd} 12n {vdd} 12.03n 0 12.5n 0 12.53n {vdd}
+ 13n {vdd} 13.03n 0 13.5n 0 13.53n {vdd} 14n {vdd} 14.03n 0 14.5n 0 14.53n {vdd} 17.5n {vdd} 17.53n 0
+ 18n 0 18.03n {vdd} 18.5n {vdd} 18.53n 0 21n 0 21.03n {vdd} 21.5n {vdd} 21.53n 0 22.5n 0 22.53n {vdd}
+ 23.5n {vdd} 23.53n 0 24n 0 24.03n {vdd} 24.5n {vdd} 24.53n 0 25.5n 0 25.53n {vdd} 26n {vdd} 26.03n 0
+ 26.5n 0 26.53n {vdd} 27n {vdd} 27.03n 0)
rin source in 100

* pre-driver, driver, pad and the line's 50 ohm
xpre in pug pdg vdd_pre 0 tx_predrv
xdrv pug pdg pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vddq vdd_drv 0 tx_driver
xpad pad vdd_esd 0 pad_esd
rline pad 0 50

.control
* Cap the step at 5 ps. It reads each pad edge within 0.3 ps of a 1 ps run at a sixth of the cost.
tran 1p 28n 0 5p

* settled levels at the ends of the long runs
meas tran high avg v(pad) from=3.6n to=4.5n
meas tran low avg v(pad) from=8.0n to=9.0n
let swing = high - low
let lo10 = low + 0.1 * swing
let lo20 = low + 0.2 * swing
let mid50 = low + 0.5 * swing
let hi80 = low + 0.8 * swing
let hi90 = low + 0.9 * swing
let half = v(vdd_pre)[0] / 2
let slope = deriv(v(pad))
let edge_least = 10000
let edge_most = 0
let rise_worst = 0
let fall_worst = 0
let flattest = 10
let delay_rise = 0
let delay_fall = 0
let count_rise = 0
let count_fall = 0
let group_gap = -1000
let group_overlap = -1000
let leg_gap = -1000

* A group's leg counts as on while its switch gate is above vdd/2. Every edge is timed,
* isolated bits included, so a gate that never crosses fails its measure. legs_both_off_ps
* is the longest time with no group of either leg on, legs_group_off_ps the longest both-off
* time inside one group, and legs_both_on_ps the longest overlap inside one group.

* time every rising edge
foreach t 1n 9n 10n 11.5n 12.5n 13.5n 14.5n 18n 21n 22.5n 24n 25.5n 26.5n
  meas tran r10 when v(pad)=$&lo10 rise=1 td=$t
  meas tran r20 when v(pad)=$&lo20 rise=1 td=$t
  meas tran r50 when v(pad)=$&mid50 rise=1 td=$t
  meas tran r80 when v(pad)=$&hi80 rise=1 td=$t
  meas tran r90 when v(pad)=$&hi90 rise=1 td=$t
  meas tran smin min slope from=$&r20 to=$&r80
  let edge = (r90 - r10) * 1e12
  let ratio = smin * (r80 - r20) / (0.6 * swing)
  let delay_rise = delay_rise + (r50 - $t) * 1e12
  let count_rise = count_rise + 1
  if edge > rise_worst
    let rise_worst = edge
  end
  if edge < edge_least
    let edge_least = edge
  end
  if ratio < flattest
    let flattest = ratio
  end
  let first_on = 1
  let last_off = 0
  foreach k 0 1 2 3
    meas tran upon when v(xdrv.gateu$k)=$&half rise=1 td=$t
    meas tran downoff when v(xdrv.gated$k)=$&half fall=1 td=$t
    let gap = (upon - downoff) * 1e12
    if gap > group_gap
      let group_gap = gap
    end
    if -gap > group_overlap
      let group_overlap = -gap
    end
    if upon < first_on
      let first_on = upon
    end
    if downoff > last_off
      let last_off = downoff
    end
  end
  if (first_on - last_off) * 1e12 > leg_gap
    let leg_gap = (first_on - last_off) * 1e12
  end
end

* time every falling edge
foreach t 4.5n 9.5n 11n 12n 13n 14n 17.5n 18.5n 21.5n 23.5n 24.5n 26n 27n
  meas tran f90 when v(pad)=$&hi90 fall=1 td=$t
  meas tran f80 when v(pad)=$&hi80 fall=1 td=$t
  meas tran f50 when v(pad)=$&mid50 fall=1 td=$t
  meas tran f20 when v(pad)=$&lo20 fall=1 td=$t
  meas tran f10 when v(pad)=$&lo10 fall=1 td=$t
  meas tran smax max slope from=$&f80 to=$&f20
  let edge = (f10 - f90) * 1e12
  let ratio = -smax * (f20 - f80) / (0.6 * swing)
  let delay_fall = delay_fall + (f50 - $t) * 1e12
  let count_fall = count_fall + 1
  if edge > fall_worst
    let fall_worst = edge
  end
  if edge < edge_least
    let edge_least = edge
  end
  if ratio < flattest
    let flattest = ratio
  end
  let first_on = 1
  let last_off = 0
  foreach k 0 1 2 3
    meas tran upoff when v(xdrv.gateu$k)=$&half fall=1 td=$t
    meas tran downon when v(xdrv.gated$k)=$&half rise=1 td=$t
    let gap = (downon - upoff) * 1e12
    if gap > group_gap
      let group_gap = gap
    end
    if -gap > group_overlap
      let group_overlap = -gap
    end
    if downon < first_on
      let first_on = downon
    end
    if upoff > last_off
      let last_off = upoff
    end
  end
  if (first_on - last_off) * 1e12 > leg_gap
    let leg_gap = (first_on - last_off) * 1e12
  end
end

* weakest gate peak over the groups in the isolated bits
let isolated = 10
let isolated_down = 10
foreach k 0 1 2 3
  meas tran zero1 max v(xdrv.gated$k) from=9.5n to=10.3n
  meas tran zero2 max v(xdrv.gated$k) from=17.5n to=18.3n
  meas tran one1 max v(xdrv.gateu$k) from=9.0n to=9.8n
  meas tran one2 max v(xdrv.gateu$k) from=21.0n to=21.8n
  foreach peak zero1 zero2 one1 one2
    if $peak < isolated
      let isolated = $peak
    end
  end
  foreach peak zero1 zero2
    if $peak < isolated_down
      let isolated_down = $peak
    end
  end
end

* report the worst of all transitions
let edge_most = rise_worst
if fall_worst > rise_worst
  let edge_most = fall_worst
end
let both_on = 0
if group_overlap > 0
  let both_on = group_overlap
end
let both_off = 0
if leg_gap > 0
  let both_off = leg_gap
end
let group_off = 0
if group_gap > 0
  let group_off = group_gap
end
let delay_rise = delay_rise / count_rise
let delay_fall = delay_fall / count_fall
let duty_error = abs(delay_rise - delay_fall)
let high_mv = high * 1000
let flattest_pct = flattest * 100
echo "pad_edge_min_ps = $&edge_least"
echo "pad_edge_max_ps = $&edge_most"
echo "legs_both_off_ps = $&both_off"
echo "legs_both_on_ps = $&both_on"
echo "legs_group_off_ps = $&group_off"
echo "tx_pad_rise_ps = $&rise_worst"
echo "tx_pad_fall_ps = $&fall_worst"
echo "tx_pad_edge_ps = $&edge_most"
echo "tx_pad_delay_rise_ps = $&delay_rise"
echo "tx_pad_delay_fall_ps = $&delay_fall"
echo "tx_pad_duty_error_ps = $&duty_error"
echo "tx_pad_flattest_pct = $&flattest_pct"
echo "tx_pad_high_mv = $&high_mv"
echo "tx_leg_overlap_ps = $&both_on"
echo "tx_leg_gap_ps = $&both_off"
echo "tx_isolated_gate_min_v = $&isolated"
echo "tx_pulldown_isolated_gate_v = $&isolated_down"

* vdd energy per bit over the 53 bits
meas tran ipre avg i(vpre) from=1n to=27.5n
meas tran idrv avg i(vdrv) from=1n to=27.5n
meas tran iddq avg i(vddq) from=1n to=27.5n
let predrv_ma = -ipre * 1000
let driver_ma = -idrv * 1000
let driverq_ma = -iddq * 1000
let energy_pj = (predrv_ma + driver_ma) * v(vdd_pre)[0] * 0.5
let energyq_pj = driverq_ma * v(vddq)[0] * 0.5
echo "tx_predrv_idd_ma = $&predrv_ma"
echo "tx_driver_idd_ma = $&driver_ma"
echo "tx_driver_iddq_ma = $&driverq_ma"
echo "tx_vdd_energy_pj_per_bit = $&energy_pj"
echo "tx_vddq_energy_pj_per_bit = $&energyq_pj"
.endc
.end
