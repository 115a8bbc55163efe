cml_mux2 unit deck
vdd vdd 0 {vdd}
vss vss 0 0

* 1 GHz CML clock, 50 ps edges through 50 ohm
vckp sckp 0 pulse({vdd-0.55} {vdd} 0.2n 50p 50p 450p 1n)
vckn sckn 0 pulse({vdd} {vdd-0.55} 0.2n 50p 50p 450p 1n)
rckp sckp ckp 50
rckn sckn ckn 50

* 1 Gb/s CMOS streams, each changing midway between the edges that close its latch
* Serial order on outp: 01010001 11100100 01011001 11111110
vd0 s0 0 pwl(0 0 12.675n 0 12.775n {vdd} 14.675n {vdd} 14.775n 0 18.675n 0 18.775n {vdd} 19.675n {vdd} 19.775n 0 20.675n 0 20.775n {vdd})
vd1 s1 0 pwl(0 0 9.175n 0 9.275n {vdd} 11.175n {vdd} 11.275n 0 12.175n 0 12.275n {vdd} 14.175n {vdd} 14.275n 0 15.175n 0 15.275n {vdd} 16.175n {vdd} 16.275n 0 17.175n 0 17.275n {vdd} 19.175n {vdd} 19.275n 0 20.175n 0 20.275n {vdd} 24.175n {vdd} 24.275n 0)
rd0 s0 d0 100
rd1 s1 d1 100
cw_d0 d0 vss 10f
cw_d1 d1 vss 10f

* separate supply so that the mux current is read alone
vddm vddm 0 {vdd}
xdut d0 d1 ckp ckn outp outn vddm vss cml_mux2
* output wire to the converter, 20 um
cw_dut_outp outp vss 4f
cw_dut_outn outn vss 4f

* next stage, the converter into the pre-driver
xconv outp outn out outb vdd vss cml2cmos
xpre out pug pdg vdd vss tx_predrv
cpug pug vss 0.6p
cpdg pdg vss 0.6p

.control
tran 10p 26n
meas tran supply avg i(vddm) from=9n to=25n
meas tran high max v(outp) from=9n to=25n
meas tran low min v(outp) from=9n to=25n
let swing = high - low


* clock to output, first rising output bit
let vck = v(ckp) - v(ckn)
let vout = v(outp) - v(outn)
meas tran ck_edge when vck=0 fall=1 td=9.6n
meas tran out_edge when vout=0 rise=1 td=9.6n
let ck_to_out_ps = (out_edge - ck_edge) * 1e12
let supply_ua = -supply * 1e6
set swing = $&swing
set ck_to_out_ps = $&ck_to_out_ps
set supply_ua = $&supply_ua

* sample every 500 ps bit in its middle, and 250 ps later after the converter
linearize v(outp) v(outn) v(out) v(vdd) v(xdut.l0p) v(xdut.l0n) v(xdut.l1p) v(xdut.l1n)
let threshold = v(vdd)[0] / 2
compose expect values 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 1 1 1 1 1 0
let errors = 0
let cmos_errors = 0
let k = 0
while k < 32
  let index = floor((9.525e-9 + k * 0.5e-9) / 10e-12)
  let level = v(outp)[index] - v(outn)[index]
  let bit = 0
  if level > 0
    let bit = 1
  end
  if bit ne expect[k]
    let errors = errors + 1
  end
  let converted = 0
  if v(out)[index + 25] > threshold
    let converted = 1
  end
  if converted ne expect[k]
    let cmos_errors = cmos_errors + 1
  end
  let k = k + 1
end

* latch swing while the selector reads it, 250 ps into each hold phase
* Latch 0 holds from a ckp rise (0.225 ns + k ns) and latch 1 from a ckp fall, half a period later.
let latch_swing = 10
let k = 9
while k < 25
  let index0 = floor((k * 1e-9 + 0.475e-9) / 10e-12)
  let index1 = floor((k * 1e-9 + 0.975e-9) / 10e-12)
  let latch_swing = min(latch_swing, abs(v(xdut.l0p)[index0] - v(xdut.l0n)[index0]))
  let latch_swing = min(latch_swing, abs(v(xdut.l1p)[index1] - v(xdut.l1n)[index1]))
  let k = k + 1
end
let latch_swing_mv = latch_swing * 1e3

echo "cml_mux2_bit_errors = $&errors"
echo "cml_mux2_cmos_bit_errors = $&cmos_errors"
echo "cml_mux2_swing_v = $swing"
echo "cml_mux2_ck_to_out_ps = $ck_to_out_ps"
echo "cml_mux2_supply_ua = $supply_ua"
echo "mux_latch_swing_mv = $&latch_swing_mv"
.endc
.end
