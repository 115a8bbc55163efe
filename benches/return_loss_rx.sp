Receive pad impedance for return loss
* code, overridden from codes.toml by the lane
.param t_code=51

* code bits, LSB first
.param t0={floor(t_code/1)-2*floor(t_code/2)} t1={floor(t_code/2)-2*floor(t_code/4)}
.param t2={floor(t_code/4)-2*floor(t_code/8)} t3={floor(t_code/8)-2*floor(t_code/16)}
.param t4={floor(t_code/16)-2*floor(t_code/32)} t5={floor(t_code/32)-2*floor(t_code/64)}
.param t6={floor(t_code/64)-2*floor(t_code/128)}

* received levels: 0 V, the middle, and a high level above the 0.146 V received at slow
.param level_mid={0.2*vddq} level_high={0.4*vddq}

* One receive pad at a level, with its own supply and code bits, so the cases share no node.
* The 50 ohm port stands for the line from the far driver; it carries twice the level, so the
* termination divides it down to about the level at the pad.

* data pad, preamplifier reference from the reference DAC's output resistance
.subckt receive_data pad level=0
vdd vdd 0 {vdd}
vt0 st0 0 {t0*vdd}
vt1 st1 0 {t1*vdd}
vt2 st2 0 {t2*vdd}
vt3 st3 0 {t3*vdd}
vt4 st4 0 {t4*vdd}
vt5 st5 0 {t5*vdd}
vt6 st6 0 {t6*vdd}
rt0 st0 t0 1k
rt1 st1 t1 1k
rt2 st2 t2 1k
rt3 st3 t3 1k
rt4 st4 t4 1k
rt5 st5 t5 1k
rt6 st6 t6 1k
xpad pad vdd 0 pad_esd
xterm pad t0 t1 t2 t3 t4 t5 t6 vdd 0 rx_term
vref sref 0 {vddq/4}
rref sref ref 1k
xpre pad ref outp outn vdd 0 rx_preamp
vport port 0 dc {2*level} ac 1
rport port pad 50
.ends

* clock pad, preamplifier reference from the pad's own mean
.subckt receive_clock pad level=0
vdd vdd 0 {vdd}
vt0 st0 0 {t0*vdd}
vt1 st1 0 {t1*vdd}
vt2 st2 0 {t2*vdd}
vt3 st3 0 {t3*vdd}
vt4 st4 0 {t4*vdd}
vt5 st5 0 {t5*vdd}
vt6 st6 0 {t6*vdd}
rt0 st0 t0 1k
rt1 st1 t1 1k
rt2 st2 t2 1k
rt3 st3 t3 1k
rt4 st4 t4 1k
rt5 st5 t5 1k
rt6 st6 t6 1k
xpad pad vdd 0 pad_esd
xterm pad t0 t1 t2 t3 t4 t5 t6 vdd 0 rx_term
xcref pad cref 0 rx_clkref
xpre pad cref outp outn vdd 0 rx_preamp
vport port 0 dc {2*level} ac 1
rport port pad 50
.ends

* both pads at the three levels
xdata_low data_low receive_data level=0
xdata_mid data_mid receive_data level={level_mid}
xdata_high data_high receive_data level={level_high}
xclock_low clock_low receive_clock level=0
xclock_mid clock_mid receive_clock level={level_mid}
xclock_high clock_high receive_clock level={level_high}

.control
ac dec 50 10meg 2g

* pad impedance of each case from the port voltage division
set wr_singlescale
set wr_vecnames
foreach case data_low data_mid data_high clock_low clock_mid clock_high
  let z = 50 * v($case) / (1 - v($case))
  let z_re = real(z)
  let z_im = imag(z)
  wrdata return_loss_rx_{$case}.txt z_re z_im
end

* pad levels, to show that each case sits where it should
op
foreach case data_low data_mid data_high clock_low clock_mid clock_high
  let level_mv = v($case) * 1000
  echo "rx_pad_mv_$case = $&level_mv"
end
.endc
.end
