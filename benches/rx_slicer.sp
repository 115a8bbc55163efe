rx_slicer testbench
* Both slicers are clocked by rx_clkbuf with its lane load and take 2 Gb/s data through
* rx_dbuf, so the clock edge is the tree's own at each corner and every decision is mid-eye.
* The even slicer sees 0 1 1 0 1 0 0 1 0 1 and the odd slicer the complement.

* supplies
vvdd vdd 0 {vdd}
vslice vslice 0 {vdd}

* bench clock and data, data changing midway between the clock's rising and falling edges
vsrc srcs 0 pulse(0 {vdd} 0.2n 60p 60p 0.44n 1n)
vsrcb srcbs 0 pulse({vdd} 0 0.2n 60p 60p 0.44n 1n)
rsrc srcs src 50
rsrcb srcbs srcb 50
vdsrc dsrcs 0 pwl(0 0 0.45n 0 0.51n {vdd} 1.45n {vdd} 1.51n 0 1.95n 0 2.01n {vdd} 2.45n {vdd} 2.51n 0 3.45n 0 3.51n {vdd} 4.45n {vdd} 4.51n 0 5.45n 0 5.51n {vdd} 5.95n {vdd} 6.01n 0 6.45n 0 6.51n {vdd} 7.45n {vdd} 7.51n 0 8.45n 0 8.51n {vdd} 9.45n {vdd} 9.51n 0 10.45n 0 10.51n {vdd})
vdsrcb dsrcbs 0 pwl(0 {vdd} 0.45n {vdd} 0.51n 0 1.45n 0 1.51n {vdd} 1.95n {vdd} 2.01n 0 2.45n 0 2.51n {vdd} 3.45n {vdd} 3.51n 0 4.45n 0 4.51n {vdd} 5.45n {vdd} 5.51n 0 5.95n 0 6.01n {vdd} 6.45n {vdd} 6.51n 0 7.45n 0 7.51n {vdd} 8.45n {vdd} 8.51n 0 9.45n 0 9.51n {vdd} 10.45n {vdd} 10.51n 0)
rdsrc dsrcs dsrc 50
rdsrcb dsrcbs dsrcb 50

* rx_limit stand-ins, two inverters a phase for each wire
* The second inverter is the size of rx_limit's output drivers.
xcsp cmid src vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcsn cmid src 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcsbp cmidb srcb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcsbn cmidb srcb 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcop in cmid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcon in cmid 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xcobp inb cmidb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcobn inb cmidb 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xdsp dmid dsrc vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdsn dmid dsrc 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdsbp dmidb dsrcb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdsbn dmidb dsrcb 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdop din dmid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdon din dmid 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xdobp dinb dmidb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdobn dinb dmidb 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* clock tree with the other 15 wires' slicer clocks and every deserialiser clock input
* Twenty deserialiser replicas stand for des2to8, its 15 copies, rst_sync and the first divider.
xtree in inb ckrx ckrxb vdd 0 rx_clkbuf
xckl ckrx vdd 0 rx_ckload mult=15
xckbl ckrxb vdd 0 rx_ckload mult=15
xdesl ckrx 0 0 vdd 0 des_ckload mult=20

* data delay
xdbuf din dinb dout doutb vdd 0 rx_dbuf

* devices under test
xslice_e dout doutb ckrx de deb vslice 0 rx_slicer
xslice_o dout doutb ckrxb do dob vslice 0 rx_slicer

* des2to8 inputs and 50 um of wire
xdep dei de vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xden dei de 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdop2 doi do vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdon2 doi do 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_de de 0 10f
cw_do do 0 10f

.control
* Cap the step at 10 ps. Every figure that a row reads stays within a tenth of its margin of a 2 ps run.
tran 2p 11n 0 10p
let half = v(vdd)[0]/2

* expected decisions of the even slicer, the odd slicer takes the complement
let even = vector(10)
let even[0] = 0
let even[1] = 1
let even[2] = 1
let even[3] = 0
let even[4] = 1
let even[5] = 0
let even[6] = 0
let even[7] = 1
let even[8] = 0
let even[9] = 1

* time every q edge from its clock's rising edge and check q before the next edge
* Even decision j is clocked near j + 0.25 ns plus the tree's delay of 0.15 to 0.35 ns, so q
* settles by j + 0.8 ns at every corner and the windows below need no clock times.
let ck2q = 0
let errors = 0
let decisions = 0
let j = 0
while j lt 10
  let n = j + 1
  let even_from = (j + 1.25)*1e-9
  let even_to = (j + 1.35)*1e-9
  let odd_from = (j + 1.75)*1e-9
  let odd_to = (j + 1.85)*1e-9
  meas tran even_level avg v(de) from=$&even_from to=$&even_to
  meas tran odd_level avg v(do) from=$&odd_from to=$&odd_to
  if (even_level gt half) ne (even[j] gt 0.5)
    let errors = errors + 1
  end
  if (odd_level gt half) eq (even[j] gt 0.5)
    let errors = errors + 1
  end
  let decisions = decisions + (abs(even_level - half) gt 0.6*half) + (abs(odd_level - half) gt 0.6*half)
  if j gt 0
    if even[j] ne even[j - 1]
      let even_start = (j + 0.1)*1e-9
      let odd_start = (j + 0.6)*1e-9
      if even[j] gt 0.5
        meas tran even_q trig v(ckrx) val=$&half rise=$&n targ v(de) val=$&half td=$&even_start rise=1
        meas tran odd_q trig v(ckrxb) val=$&half rise=$&n targ v(do) val=$&half td=$&odd_start fall=1
      else
        meas tran even_q trig v(ckrx) val=$&half rise=$&n targ v(de) val=$&half td=$&even_start fall=1
        meas tran odd_q trig v(ckrxb) val=$&half rise=$&n targ v(do) val=$&half td=$&odd_start rise=1
      end
      let ck2q = max(ck2q, max(even_q, odd_q))
    end
  end
  let j = j + 1
end
let ck2q = ck2q*1e12

* supply current of one slicer
meas tran supply avg i(vslice) from=1n to=11n
let supply_ua = -supply/2*1e6

echo "rx_slicer_ck_to_q_ps = $&ck2q"
echo "rx_slicer_supply_ua = $&supply_ua"
echo "rx_slicer_decision_errors = $&errors"
echo "rx_slicer_decisions = $&decisions"
.endc
.end
