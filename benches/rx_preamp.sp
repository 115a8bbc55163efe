rx_preamp gain and bandwidth
vdd vdd 0 {vdd}
vin source 0 dc 0.1 ac 1
rsource source in 50
rterm in 0 50
* pad with its ESD
cpad in 0 200f
* Hold ref at the pad's own DC level, which is half the source level, with the
* reference's own 1 pF filter capacitor on the node.
vref refsource 0 dc 0.05
rref refsource ref 1k
cref ref 0 1p
xpre in ref outp outn vdd 0 rx_preamp
xlim outp outn out outb vdd 0 rx_limit
xloadp loadp out vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadn loadp out 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xloadpb loadn outb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadnb loadn outb 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
let gain_min = 100
let bandwidth_min = 100
foreach common 0 0.1 0.25
  * set both inputs to the common mode
  alter vin dc = 2*$common
  alter vref dc = $common
  op
  let supply_ua = -i(vdd)*1e6
  ac dec 40 1e7 2e10
  let gain = abs((v(outp)-v(outn))/v(in))
  meas ac gain_dc find gain at=1e7
  let corner_gain = gain_dc/sqrt(2)
  meas ac bandwidth when gain=corner_gain fall=1
  let bandwidth_ghz = bandwidth/1e9
  echo "common mode $common V: gain $&gain_dc, bandwidth $&bandwidth_ghz GHz"
  if gain_dc < gain_min
    let gain_min = gain_dc
  end
  if bandwidth_ghz < bandwidth_min
    let bandwidth_min = bandwidth_ghz
  end
end
echo "rx_preamp_gain_min = $&gain_min"
echo "rx_preamp_bw_min_ghz = $&bandwidth_min"
.endc
.end
