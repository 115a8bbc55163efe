rx_threshold decision threshold against the reference
.param vref_code=53
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}

* codes and the nominal step that centres each ramp
.param code_low=30 code_mid=vref_code code_high=90
.param step={0.6*vddq/127}

* low code: reference DAC, then the pad ramps 20 mV either side of its level, up and back down
vb0low b0lowsrc 0 {floor(code_low/1)%2*vdd}
vb1low b1lowsrc 0 {floor(code_low/2)%2*vdd}
vb2low b2lowsrc 0 {floor(code_low/4)%2*vdd}
vb3low b3lowsrc 0 {floor(code_low/8)%2*vdd}
vb4low b4lowsrc 0 {floor(code_low/16)%2*vdd}
vb5low b5lowsrc 0 {floor(code_low/32)%2*vdd}
vb6low b6lowsrc 0 {floor(code_low/64)%2*vdd}
rb0low b0lowsrc b0low 1k
rb1low b1lowsrc b1low 1k
rb2low b2lowsrc b2low 1k
rb3low b3lowsrc b3low 1k
rb4low b4lowsrc b4low 1k
rb5low b5lowsrc b5low 1k
rb6low b6lowsrc b6low 1k
xvreflow b0low b1low b2low b3low b4low b5low b6low reflow vddq vdd 0 rx_vref
.param levellow={code_low*step}
vsourcelow sourcelow 0 pwl(0 {2*levellow-0.04} 10n {2*levellow-0.04} 210n {2*levellow+0.04} 410n {2*levellow-0.04})
rsourcelow sourcelow padlow 50
rtermlow padlow 0 50
cpadlow padlow 0 200f
xprelow padlow reflow outplow outnlow vdd 0 rx_preamp
xlimlow outplow outnlow outlow outblow vdd 0 rx_limit
xloadplow loadplow outlow vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadnlow loadplow outlow 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xloadpblow loadnlow outblow vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadnblow loadnlow outblow 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mid code: reference DAC, then the pad ramps 20 mV either side of its level, up and back down
vb0mid b0midsrc 0 {floor(code_mid/1)%2*vdd}
vb1mid b1midsrc 0 {floor(code_mid/2)%2*vdd}
vb2mid b2midsrc 0 {floor(code_mid/4)%2*vdd}
vb3mid b3midsrc 0 {floor(code_mid/8)%2*vdd}
vb4mid b4midsrc 0 {floor(code_mid/16)%2*vdd}
vb5mid b5midsrc 0 {floor(code_mid/32)%2*vdd}
vb6mid b6midsrc 0 {floor(code_mid/64)%2*vdd}
rb0mid b0midsrc b0mid 1k
rb1mid b1midsrc b1mid 1k
rb2mid b2midsrc b2mid 1k
rb3mid b3midsrc b3mid 1k
rb4mid b4midsrc b4mid 1k
rb5mid b5midsrc b5mid 1k
rb6mid b6midsrc b6mid 1k
xvrefmid b0mid b1mid b2mid b3mid b4mid b5mid b6mid refmid vddq vdd 0 rx_vref
.param levelmid={code_mid*step}
vsourcemid sourcemid 0 pwl(0 {2*levelmid-0.04} 10n {2*levelmid-0.04} 210n {2*levelmid+0.04} 410n {2*levelmid-0.04})
rsourcemid sourcemid padmid 50
rtermmid padmid 0 50
cpadmid padmid 0 200f
xpremid padmid refmid outpmid outnmid vdd 0 rx_preamp
xlimmid outpmid outnmid outmid outbmid vdd 0 rx_limit
xloadpmid loadpmid outmid vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadnmid loadpmid outmid 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xloadpbmid loadnmid outbmid vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadnbmid loadnmid outbmid 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* high code: reference DAC, then the pad ramps 20 mV either side of its level, up and back down
vb0high b0highsrc 0 {floor(code_high/1)%2*vdd}
vb1high b1highsrc 0 {floor(code_high/2)%2*vdd}
vb2high b2highsrc 0 {floor(code_high/4)%2*vdd}
vb3high b3highsrc 0 {floor(code_high/8)%2*vdd}
vb4high b4highsrc 0 {floor(code_high/16)%2*vdd}
vb5high b5highsrc 0 {floor(code_high/32)%2*vdd}
vb6high b6highsrc 0 {floor(code_high/64)%2*vdd}
rb0high b0highsrc b0high 1k
rb1high b1highsrc b1high 1k
rb2high b2highsrc b2high 1k
rb3high b3highsrc b3high 1k
rb4high b4highsrc b4high 1k
rb5high b5highsrc b5high 1k
rb6high b6highsrc b6high 1k
xvrefhigh b0high b1high b2high b3high b4high b5high b6high refhigh vddq vdd 0 rx_vref
.param levelhigh={code_high*step}
vsourcehigh sourcehigh 0 pwl(0 {2*levelhigh-0.04} 10n {2*levelhigh-0.04} 210n {2*levelhigh+0.04} 410n {2*levelhigh-0.04})
rsourcehigh sourcehigh padhigh 50
rtermhigh padhigh 0 50
cpadhigh padhigh 0 200f
xprehigh padhigh refhigh outphigh outnhigh vdd 0 rx_preamp
xlimhigh outphigh outnhigh outhigh outbhigh vdd 0 rx_limit
xloadphigh loadphigh outhigh vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadnhigh loadphigh outhigh 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xloadpbhigh loadnhigh outbhigh vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadnbhigh loadnhigh outbhigh 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
tran 0.2n 420n
let half = vdd/2
let worst_mv = 0

* low code
meas tran up_time_low when v(outlow)=half rise=1
meas tran down_time_low when v(outlow)=half fall=1 from=210n
meas tran up_pad_low find v(padlow) at=up_time_low
meas tran down_pad_low find v(padlow) at=down_time_low
meas tran ref_low avg v(reflow) from=10n to=410n
let up_mv = (up_pad_low - ref_low)*1000
let down_mv = (down_pad_low - ref_low)*1000
let ref_mv = ref_low*1000
echo "low code, vref $&ref_mv mV: rising error $&up_mv mV, falling error $&down_mv mV"
if abs(up_mv) > worst_mv
  let worst_mv = abs(up_mv)
end
if abs(down_mv) > worst_mv
  let worst_mv = abs(down_mv)
end

* mid code
meas tran up_time_mid when v(outmid)=half rise=1
meas tran down_time_mid when v(outmid)=half fall=1 from=210n
meas tran up_pad_mid find v(padmid) at=up_time_mid
meas tran down_pad_mid find v(padmid) at=down_time_mid
meas tran ref_mid avg v(refmid) from=10n to=410n
let up_mv = (up_pad_mid - ref_mid)*1000
let down_mv = (down_pad_mid - ref_mid)*1000
let ref_mv = ref_mid*1000
echo "mid code, vref $&ref_mv mV: rising error $&up_mv mV, falling error $&down_mv mV"
if abs(up_mv) > worst_mv
  let worst_mv = abs(up_mv)
end
if abs(down_mv) > worst_mv
  let worst_mv = abs(down_mv)
end

* high code
meas tran up_time_high when v(outhigh)=half rise=1
meas tran down_time_high when v(outhigh)=half fall=1 from=210n
meas tran up_pad_high find v(padhigh) at=up_time_high
meas tran down_pad_high find v(padhigh) at=down_time_high
meas tran ref_high avg v(refhigh) from=10n to=410n
let up_mv = (up_pad_high - ref_high)*1000
let down_mv = (down_pad_high - ref_high)*1000
let ref_mv = ref_high*1000
echo "high code, vref $&ref_mv mV: rising error $&up_mv mV, falling error $&down_mv mV"
if abs(up_mv) > worst_mv
  let worst_mv = abs(up_mv)
end
if abs(down_mv) > worst_mv
  let worst_mv = abs(down_mv)
end

echo "rx_threshold_err_mv = $&worst_mv"
.endc
.end
