Driver leg impedance at the codes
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

* supplies
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}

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

* pull-up held on, pad forced to vddq/2
vonu sonu 0 {vdd}
voffu soffu 0 0
ronu sonu pugu 100
roffu soffu pdgu 100
xup pugu pdgu pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 padu vddq vdd 0 tx_driver
vpadu padu 0 {vddq/2}

* pull-down held on, pad forced to vddq/2
vond sond 0 {vdd}
voffd soffd 0 0
rond sond pdgd 100
roffd soffd pugd 100
xdown pugd pdgd pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 padd vddq vdd 0 tx_driver
vpadd padd 0 {vddq/2}

.control
op

* pull-up (vddq - V)/I, pull-down V/I, both at vddq/2
let pullup = (v(vddq) - v(padu)) / i(vpadu)
let pulldown = v(padd) / (-i(vpadd))
let idd = -i(vdd) * 1e6
echo "driver_pullup_ohm = $&pullup"
echo "driver_pulldown_ohm = $&pulldown"
echo "tx_driver_static_idd_ua = $&idd"
.endc
.end
