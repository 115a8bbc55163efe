Transmit pad impedance for return loss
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

* One transmit pad holding a level, with its own supplies and code bits, so the cases share
* no node. The pre-driver input comes through 100 ohm as from cml2cmos. The 50 ohm port
* stands for the terminated line, so the pad sits at vddq/2 pulling up and at 0 V pulling down.
.subckt transmit_case pad state=1
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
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
vin sin 0 {state*vdd}
rin sin in 100
xpre in pug pdg vdd 0 tx_predrv
xdrv pug pdg pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vddq vdd 0 tx_driver
xpad pad vdd 0 pad_esd
vport port 0 dc 0 ac 1
rport port pad 50
.ends

* data and clock pads, driver pulling up and pulling down
xdata_high data_high transmit_case state=1
xdata_low data_low transmit_case state=0
xclock_high clock_high transmit_case state=1
xclock_low clock_low transmit_case state=0

.control
ac dec 50 10meg 2g

* pad impedance of each case from the port voltage division
set wr_singlescale
set wr_vecnames
foreach case data_high data_low clock_high clock_low
  let z = 50 * v($case) / (1 - v($case))
  let z_re = real(z)
  let z_im = imag(z)
  wrdata return_loss_tx_{$case}.txt z_re z_im
end
.endc
.end
