des2to8 testbench
* The receive clock chain is the lane's own: rst_sync releases three cmos_div2 stages on ckrx, and
* ck500r and ck250r drive their full spines, so they keep their real delay after ckrx at every
* corner. Two rx_slicers make de on ckrx and do on ckrxb. The even slicer sees E(m) = (m mod 3 = 1)
* at the m-th ckrx rise and the odd slicer O(m) = (m mod 5 = 1 or 2) at the m-th fall, so the
* stream is E(0) O(0) E(1) O(1) ...

* supplies
vvdd vdd 0 {vdd}
vdes vdes 0 {vdd}

* ckrx and ckrxb from the clock tree, 60 ps edges through 50 ohm, ckrx rising at 0.5 ns + m ns
vckrx ckrxs 0 pulse(0 {vdd} 0.5n 60p 60p 0.44n 1n)
vckrxb ckrxbs 0 pulse({vdd} 0 0.5n 60p 60p 0.44n 1n)
rckrx ckrxs ckrx 50
rckrxb ckrxbs ckrxb 50

* reset from 100 ohm, released at 3.2 ns between ckrx edges
vrst rsts 0 pwl(0 {vdd} 3.15n {vdd} 3.25n 0)
rrst rsts rstin 100

* receive reset release and dividers, with the other 15 wires' deserialiser clock loads
xsync ckrx rstin rst vdd 0 rst_sync
xdiv500 ckrx rst ck500r ck500rb vdd 0 cmos_div2
xdiv250 ck500r rst ck250r ck250rb vdd 0 cmos_div2
xdiv125 ck250r rst ck125r ck125rb vdd 0 cmos_div2
xdesload ckrx ck500r ck250r vdd 0 des_ckload mult=15

* spines of ck500r and ck250r, 0.85 mm each way
cw_ck500r ck500r 0 340f
cw_ck250r ck250r 0 340f

* slicer data, full swing through 200 ohm, changing midway between the slicer's own clock edges
vep eps 0 pulse(0 {vdd} 1.0n 50p 50p 0.95n 3n)
ven ens 0 pulse({vdd} 0 1.0n 50p 50p 0.95n 3n)
vop ops 0 pulse(0 {vdd} 1.5n 50p 50p 1.95n 5n)
von ons 0 pulse({vdd} 0 1.5n 50p 50p 1.95n 5n)
rep eps ep 200
ren ens en 200
rop ops op 200
ron ons on 200
xsle ep en ckrx de deb vdd 0 rx_slicer
xslo op on ckrxb do dob vdd 0 rx_slicer
cw_de de 0 10f
cw_do do 0 10f

* device under test and its word wires, 50 um each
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
* A 20 ps cap on the internal step, because without one ngspice caps it at the 1 ps print step that
* linearize needs, which cost 560 CPU s against 38 s for the same figures within 5 ps.
tran 1p 40n 0 20p
let half = v(vdd)[0]/2

* check the cleared word before the release
meas tran cleared0 max v(q0) from=1.5n to=3.2n
meas tran cleared7 max v(q7) from=1.5n to=3.2n
let reset_mv = max(cleared0, cleared7)*1e3
echo "des2to8_reset_level_mv = $&reset_mv"

* supply current over three words
meas tran supply avg i(vdes) from=16n to=28n
let supply_ua = -supply*1e6
echo "des2to8_supply_ua = $&supply_ua"

* find the first strobe and a ck250r fall to time the word against
* Each ckrx rise is named by its count m from the first one at 0.53 ns.
meas tran tstrobe when v(ck250r)=$&half rise=1 td=12n
meas tran tfall when v(ck250r)=$&half fall=1 td=20n
let first = floor(tstrobe*1e9 - 0.53)
set threshold = "$&half"
set strobe = "$&tstrobe"
set falltime = "$&tfall"
set firstrise = "$&first"

* sample six words at ck250r rising, 4 ns apart
* linearize opens a new plot, so the values above are carried over as variables.
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
let half = $threshold
let tstrobe = $strobe
let tfall = $falltime
let first = $firstrise
let step = time[1] - time[0]
let got = vector(48)
let checked = 0
let word = 0
while word lt 6
  let index = floor((tstrobe + word*4n - time[0])/step + 0.5)
  foreach out q0 q1 q2 q3 q4 q5 q6 q7
    let checked = checked + (abs(v($out)[index] - half) gt 0.6*half)
  end
  let got[8*word] = v(q0)[index] gt half
  let got[8*word + 1] = v(q1)[index] gt half
  let got[8*word + 2] = v(q2)[index] gt half
  let got[8*word + 3] = v(q3)[index] gt half
  let got[8*word + 4] = v(q4)[index] gt half
  let got[8*word + 5] = v(q5)[index] gt half
  let got[8*word + 6] = v(q6)[index] gt half
  let got[8*word + 7] = v(q7)[index] gt half
  let word = word + 1
end

* compare with the stream at every pair offset within the 15-pair period
* Word w holds O(m-1) E(m) O(m) E(m+1) ... with m = offset + 4w.
let best = 48
let best_offset = -1
let offset = 0
while offset lt 15
  let errors = 0
  let word = 0
  while word lt 6
    let j = 0
    while j lt 4
      let m = offset + 4*word + j
      let want_odd = ((m + 14) % 5 eq 1) or ((m + 14) % 5 eq 2)
      let want_even = (m % 3) eq 1
      if got[8*word + 2*j] ne want_odd
        let errors = errors + 1
      end
      if got[8*word + 2*j + 1] ne want_even
        let errors = errors + 1
      end
      let j = j + 1
    end
    let word = word + 1
  end
  if errors lt best
    let best = errors
    let best_offset = offset
  end
  let offset = offset + 1
end
let lag = (first - best_offset) % 15
echo "des2to8_bit_errors = $&best"
echo "des2to8_bits_checked = $&checked"
echo "des2to8_latency_pairs = $&lag"

* time the word against ck250r falling, the last bit to move within 2 ns, at 5 ps steps
let start = floor((tfall - time[0])/step + 0.5)
let stride = floor(5p/step + 0.5)
let stop = start + floor(2n/step)
let tcq = 0
foreach out q0 q1 q2 q3 q4 q5 q6 q7
  let before = v($out)[start] gt half
  let k = start
  while k lt stop
    if (v($out)[k] gt half) ne before
      let tcq = max(tcq, (k - start)*step)
      let k = stop
    end
    let k = k + stride
  end
end
let tcq_ps = tcq*1e12
echo "des2to8_ck250r_fall_to_q_ps = $&tcq_ps"

* crossing instants of the clocks and of the pair and held-pair nodes after 12 ns, at 2 ps steps
* Each node is stepped through only in the 50 ps blocks that straddle the threshold, because the
* control language takes about 0.1 ms a statement and a plain scan cost 40 CPU s.
setplot tran1
linearize v(ckrx) v(ck500r) v(ck250r) v(xdes.o0) v(xdes.e0) v(xdes.ho) v(xdes.he)
let half = $threshold
let stride = 2
let block = 50
let step = stride*(time[1] - time[0])
let size = length(time)
let first_index = floor((12n - time[0])/(time[1] - time[0]))
let found = vector(600)
let found_rise = vector(600)
let found_node = vector(600)
let found_count = 0
let node_index = 0
foreach node ckrx ck500r ck250r xdes.o0 xdes.e0 xdes.ho xdes.he
  let begin = first_index
  while begin lt size - stride
    let last = min(begin + block, size - 1)
    let segment = v($node)[begin, last]
    if (vecmax(segment) gt half) and (vecmin(segment) lt half)
      let i = begin
      while (i lt begin + block) and (i lt size - stride)
        let a = v($node)[i] - half
        let b = v($node)[i + stride] - half
        if a*b lt 0
          let found[found_count] = time[i] + step*a/(a - b)
          let found_rise[found_count] = b gt 0
          let found_node[found_count] = node_index
          let found_count = found_count + 1
        end
        let i = i + stride
      end
    end
    let begin = begin + block
  end
  let node_index = node_index + 1
end

* sort them into ckrx rises, ck500r edges, ck250r rises and falls, and node changes
let rises = vector(40)
let rise_count = 0
let c5 = vector(40)
let c5_count = 0
let c2r = vector(20)
let c2f = vector(20)
let c2r_count = 0
let c2f_count = 0
let data = vector(400)
let data_count = 0
let k = 0
while k lt found_count
  let instant = found[k]
  if found_node[k] eq 0
    if found_rise[k]
      let rises[rise_count] = instant
      let rise_count = rise_count + 1
    end
  end
  if found_node[k] eq 1
    let c5[c5_count] = instant
    let c5_count = c5_count + 1
  end
  if found_node[k] eq 2
    if found_rise[k]
      let c2r[c2r_count] = instant
      let c2r_count = c2r_count + 1
    else
      let c2f[c2f_count] = instant
      let c2f_count = c2f_count + 1
    end
  end
  if found_node[k] gt 2
    let data[data_count] = instant
    let data_count = data_count + 1
  end
  let k = k + 1
end

* ck500r against the ckrx rises that retime it in each slice
* hold is the time from the rise before a change, setup the time left to the rise after it.
let ck500r_setup = 1
let ck500r_hold = 1
let k = 0
while k lt c5_count
  let before = -1
  let after = -1
  let j = 0
  while j lt rise_count
    if rises[j] lt c5[k]
      let before = rises[j]
    end
    if (rises[j] gt c5[k]) and (after lt 0)
      let after = rises[j]
    end
    let j = j + 1
  end
  if (before gt 0) and (after gt 0)
    let ck500r_hold = min(ck500r_hold, c5[k] - before)
    let ck500r_setup = min(ck500r_setup, after - c5[k])
  end
  let k = k + 1
end

* ck250r edges against the pair and held-pair nodes that the register and word latches take
* The latest node change before an edge and the earliest after it give its setup and hold.
let ck250r_setup = 1
let ck250r_hold = 1
let edge_count = c2r_count + c2f_count
let k = 0
while k lt edge_count
  if k lt c2r_count
    let edge = c2r[k]
  else
    let edge = c2f[k - c2r_count]
  end
  let last_before = -1
  let first_after = -1
  let j = 0
  while j lt data_count
    if data[j] lt edge
      let last_before = max(last_before, data[j])
    end
    if (data[j] gt edge) and ((first_after lt 0) or (data[j] lt first_after))
      let first_after = data[j]
    end
    let j = j + 1
  end
  if (last_before gt 0) and (first_after gt 0)
    let ck250r_setup = min(ck250r_setup, edge - last_before)
    let ck250r_hold = min(ck250r_hold, first_after - edge)
  end
  let k = k + 1
end

let ck500r_setup_ps = ck500r_setup*1e12
let ck500r_hold_ps = ck500r_hold*1e12
let ck250r_setup_ps = ck250r_setup*1e12
let ck250r_hold_ps = ck250r_hold*1e12
echo "handoff_des_ck500r_setup_ps = $&ck500r_setup_ps"
echo "handoff_des_ck500r_hold_ps = $&ck500r_hold_ps"
echo "handoff_des_ck250r_setup_ps = $&ck250r_setup_ps"
echo "handoff_des_ck250r_hold_ps = $&ck250r_hold_ps"
.endc
.end
