rx_clkref mean of the clock wire
vsource source 0 pulse(0 {2*0.2} 0.1n 50p 50p 450p 1n)
rsource source pad 50
rterm pad 0 50
* pad with its ESD
cpad pad 0 200f
xref pad ref 0 rx_clkref
* preamplifier ref gate
xpre pad ref outp outn vdd 0 rx_preamp
xlim outp outn out outb vdd 0 rx_limit
vdd vdd 0 {vdd}

.control
* Cap the step at 10 ps. Every figure that a row reads stays within a tenth of its margin of a 2 ps run.
tran 2p 100n 0 10p

* mean over the last 20 periods
meas tran pad_mean avg v(pad) from=80n to=100n
meas tran ref_mean avg v(ref) from=80n to=100n
meas tran ref_max max v(ref) from=80n to=100n
meas tran ref_min min v(ref) from=80n to=100n
let error_mv = abs(ref_mean - pad_mean)*1000
let ripple_mv = (ref_max - ref_min)*1000/2

* settling to within the ripple plus 2 mV of the final mean
let settled = abs(v(ref) - ref_mean) - (ref_max - ref_min)/2 - 0.002
meas tran settle_time when settled=0 fall=last
let settle_ns = settle_time*1e9
echo "rx_clkref_mean_err_mv = $&error_mv"
echo "rx_clkref_ripple_mv = $&ripple_mv"
echo "rx_clkref_settle_ns = $&settle_ns"
.endc
.end
