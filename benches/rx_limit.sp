rx_limit duty cycle with the preamplifier in front
vdd vdd 0 {vdd}
* separate supply for the limiter, to report its own current
vddlim vddlim 0 {vdd}
vsource source 0 pulse(0 {2*0.2} 0.2n 50p 50p 450p 1n)
rsource source pad 50
rterm pad 0 50
* pad with its ESD
cpad pad 0 200f
* quiet reference at the pad's mid-level, with its filter capacitor
vref refsource 0 dc 0.1
rref refsource ref 1k
cref ref 0 1p
xpre pad ref outp outn vdd 0 rx_preamp
xlim outp outn out outb vddlim 0 rx_limit
* next stage until rx_dbuf lands
xloadp loadp out vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadn loadp out 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xloadpb loadn outb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadnb loadn outb 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
tran 1p 14n
let half = vdd/2

* high time of out and outb over period 10
meas tran out_rise when v(out)=half rise=10
meas tran out_fall when v(out)=half fall=1 from=out_rise
meas tran out_next when v(out)=half rise=1 from=out_fall
meas tran outb_fall when v(outb)=half fall=10
meas tran outb_rise when v(outb)=half rise=1 from=outb_fall
meas tran outb_next when v(outb)=half fall=1 from=outb_rise
let out_error = abs(out_fall - out_rise - (out_next - out_rise)/2)*1e12
let outb_error = abs(outb_rise - outb_fall - (outb_next - outb_fall)/2)*1e12
let duty_error_ps = out_error
if outb_error > out_error
  let duty_error_ps = outb_error
end

* delay from the pad crossing the reference
meas tran pad_rise when v(pad)=0.1 rise=10
meas tran pad_fall when v(pad)=0.1 fall=10
meas tran out_rise_delay when v(out)=half rise=1 from=pad_rise
meas tran out_fall_delay when v(out)=half fall=1 from=pad_fall
let rise_delay_ps = (out_rise_delay - pad_rise)*1e12
let fall_delay_ps = (out_fall_delay - pad_fall)*1e12
let delay_ps = (rise_delay_ps + fall_delay_ps)/2

* supply current of preamplifier and limiter
meas tran supply avg i(vdd) from=5n to=13n
meas tran supply_limiter avg i(vddlim) from=5n to=13n
let limiter_ua = -supply_limiter*1e6
let supply_ua = -(supply + supply_limiter)*1e6

echo "rx_limit_dcd_out_ps = $&out_error"
echo "rx_limit_dcd_outb_ps = $&outb_error"
echo "rx_limit_dcd_ps = $&duty_error_ps"
echo "rx_limit_delay_rise_ps = $&rise_delay_ps"
echo "rx_limit_delay_fall_ps = $&fall_delay_ps"
echo "rx_limit_delay_ps = $&delay_ps"
echo "rx_limit_supply_ua = $&limiter_ua"
echo "rx_frontend_supply_ua = $&supply_ua"
.endc
.end
