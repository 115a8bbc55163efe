des2to8 testbench
* Bench clocks stand in for cmos_div2: ck500r rises 100 ps after ckrx, ck250r 100 ps after ck500r.
* Slicer outputs change 120 ps after their clock. de carries bit 2m = (m mod 3 = 0) and do carries
* bit 2m+1 = (m mod 5 < 2), so every word differs and any swap of order shows.

* supplies
vvdd vdd 0 {vdd}
vdes vdes 0 {vdd}

* clocks and reset
vckrx ckrxs 0 pulse(0 {vdd} 0.22n 60p 60p 0.44n 1n)
vck500 ck500s 0 pulse(0 {vdd} 0.32n 60p 60p 0.94n 2n)
vck250 ck250s 0 pulse(0 {vdd} 0.42n 60p 60p 1.94n 4n)
vrst rsts 0 pwl(0 {vdd} 2.3n {vdd} 2.4n 0)
rckrx ckrxs ckrx 100
rck500 ck500s ck500r 100
rck250 ck250s ck250r 100
rrst rsts rst 1k

* slicer outputs
vde des 0 pulse(0 {vdd} 0.345n 50p 50p 0.95n 3n)
vdo dos 0 pulse(0 {vdd} 0.845n 50p 50p 1.95n 5n)
rde des de 200
rdo dos do 200
cw_de de 0 10f
cw_do do 0 10f

* device under test and its word wires
xdes de do ckrx ck500r ck250r rst q0 q1 q2 q3 q4 q5 q6 q7 vdes 0 des2to8
cw_q0 q0 0 10f
cw_q1 q1 0 10f
cw_q2 q2 0 10f
cw_q3 q3 0 10f
cw_q4 q4 0 10f
cw_q5 q5 0 10f
cw_q6 q6 0 10f
cw_q7 q7 0 10f

* gearbox flop inputs on the word
xg0 vdd q0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg1 vdd q1 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg2 vdd q2 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg3 vdd q3 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg4 vdd q4 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg5 vdd q5 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg6 vdd q6 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg7 vdd q7 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.control
tran 1p 21n
let half = v(vdd)[0]/2

* time the word against ck250r falling
meas tran fall_q0 trig v(ck250r) val=$&half fall=3 targ v(q0) val=$&half td=10n fall=1
meas tran rise_q3 trig v(ck250r) val=$&half fall=3 targ v(q3) val=$&half td=10n rise=1
meas tran fall_q2 trig v(ck250r) val=$&half fall=4 targ v(q2) val=$&half td=14n fall=1
meas tran rise_q7 trig v(ck250r) val=$&half fall=4 targ v(q7) val=$&half td=14n rise=1
let tcq = max(fall_q0, rise_q3)
let tcq = max(tcq, fall_q2)
let tcq = max(tcq, rise_q7)*1e12

* supply current
meas tran supply avg i(vdes) from=4.45n to=20.45n
let supply_ua = -supply*1e6

* check the reset word
meas tran cleared0 max v(q0) from=1.5n to=2.3n
meas tran cleared7 max v(q7) from=1.5n to=2.3n
let reset_mv = max(cleared0, cleared7)*1e3
echo "des2to8_reset_level_mv = $&reset_mv"
echo "des2to8_ck250r_fall_to_q_ps = $&tcq"
echo "des2to8_supply_ua = $&supply_ua"
set threshold = "$&half"

* compare four words with the pattern at ck250r rising
* linearize opens a new plot, so the threshold is carried over as a variable
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
let half = $threshold
let errors = 0
let j = 1
while j lt 5
  let index = floor((4.45 + 4*j)*1000 + 0.5)
  let i = 0
  foreach out q0 q1 q2 q3 q4 q5 q6 q7
    let k = 8*j - 7 + i
    let m = floor(k/2)
    if k % 2
      let want = (m % 5) lt 2
    else
      let want = (m % 3) eq 0
    end
    let got = v($out)[index] gt half
    if got ne want
      let errors = errors + 1
    end
    let i = i + 1
  end
  let j = j + 1
end

echo "des2to8_bit_errors = $&errors"
echo "des2to8_bits_checked = 32"
.endc
.end
