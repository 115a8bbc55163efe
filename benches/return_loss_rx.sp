Receive pad impedance for return loss
* code, overridden from codes.toml by the lane
.param t_code=51

* code bits, LSB first
.param t0={floor(t_code/1)-2*floor(t_code/2)} t1={floor(t_code/2)-2*floor(t_code/4)}
.param t2={floor(t_code/4)-2*floor(t_code/8)} t3={floor(t_code/8)-2*floor(t_code/16)}
.param t4={floor(t_code/16)-2*floor(t_code/32)} t5={floor(t_code/32)-2*floor(t_code/64)}
.param t6={floor(t_code/64)-2*floor(t_code/128)}

* supply
vdd vdd 0 {vdd}

* static code bits through 1k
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

* pad, termination and the preamplifier input, reference at the received mid-level
xpad pad vdd 0 pad_esd
xterm pad t0 t1 t2 t3 t4 t5 t6 vdd 0 rx_term
vref sref 0 {vddq/4}
rref sref ref 1k
xpre pad ref outp outn vdd 0 rx_preamp

* 50 ohm port to ground, unit AC drive
vport port 0 dc 0 ac 1
rport port pad 50

.control
ac dec 50 10meg 2g

* pad impedance from the port voltage division
let z = 50 * v(pad) / (1 - v(pad))
let z_re = real(z)
let z_im = imag(z)
set wr_singlescale
set wr_vecnames
wrdata return_loss_rx.txt z_re z_im
.endc
.end
