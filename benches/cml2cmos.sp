cml2cmos unit deck
vdd vdd 0 {vdd}
vss vss 0 0

* CML clock, 1 GHz, 50 ps edges through 50 ohm
vsp sp 0 pulse({vdd-0.55} {vdd} 0.2n 50p 50p 450p 1n)
vsn sn 0 pulse({vdd} {vdd-0.55} 0.2n 50p 50p 450p 1n)
rsp sp inp 50
rsn sn inn 50
cw_inp inp vss 4f
cw_inn inn vss 4f

* separate supply so that the converter current is read alone
vddc vddc 0 {vdd}
xdut inp inn out outb vddc vss cml2cmos

* next stage, the pre-driver on out with 0.6 pF on each of its outputs for the driver gates,
* and outb left with its wire only, as in the lane
xpre out pug pdg vdd vss tx_predrv
cpug pug vss 0.6p
cpdg pdg vss 0.6p
cw_out out vss 4f
cw_outb outb vss 4f

.control
tran 0.5p 8n
let vin = v(inp) - v(inn)
let half = v(vdd) / 2

* duty cycle of both outputs over one settled period
meas tran in_rise when vin=0 rise=5
meas tran in_fall when vin=0 fall=5
meas tran out_rise when v(out)=half rise=1 td=$&in_rise
meas tran out_fall when v(out)=half fall=1 td=$&in_fall
meas tran outb_fall when v(outb)=half fall=1 td=$&in_rise
meas tran outb_rise when v(outb)=half rise=1 td=$&in_fall
let dcd_out = abs((out_fall - out_rise) - (in_fall - in_rise))
let dcd_outb = abs((outb_rise - outb_fall) - (in_fall - in_rise))
let dcd = dcd_out
if dcd_outb > dcd_out
  let dcd = dcd_outb
end

* delay from the input crossing
let delay_rise = out_rise - in_rise
let delay_fall = out_fall - in_fall

* supply current
meas tran supply avg i(vddc) from=4n to=8n

let dcd_ps = dcd * 1e12
let delay_rise_ps = delay_rise * 1e12
let delay_fall_ps = delay_fall * 1e12
let supply_ua = -supply * 1e6
echo "cml2cmos_dcd_ps = $&dcd_ps"
echo "cml2cmos_delay_rise_ps = $&delay_rise_ps"
echo "cml2cmos_delay_fall_ps = $&delay_fall_ps"
echo "cml2cmos_supply_ua = $&supply_ua"
.endc
.end
