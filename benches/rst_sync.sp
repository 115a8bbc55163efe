Reset synchroniser on a 1 GHz CMOS clock
* supplies
vblock vdd_b 0 {vdd}
vload vdd 0 {vdd}
vgnd vss 0 0

* ck from 100 ohm, 50 ps edges, rising at 0.5 ns + k ns
vck src 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rck src ck 100

* rstin asserted mid-cycle at 3.3 ns and released at 10.37 ns, 100 ps edges
vrst rsrc 0 pwl(0 0 3.3n 0 3.4n {vdd} 10.37n {vdd} 10.47n 0)
rrst rsrc rstin 100

xdut ck rstin rst vdd_b vss rst_sync

* second copy with rstin asserted and released while ck is high
vrst2 rsrc2 0 pwl(0 0 3.7n 0 3.8n {vdd} 10.67n {vdd} 10.77n 0)
rrst2 rsrc2 rstin2 100
xdut2 ck rstin2 rst2 vdd vss rst_sync
xd2a vss rst2 h250 h250b vdd vss cmos_div2
xd2b vss rst2 h125 h125b vdd vss cmos_div2
cw_rst2 rst2 vss 40f

* the three dividers it resets and 200 um of wire
xdiv vdd vdd rst dip din dqp dqn vdd vss cml_div2
* wires to the converters, 25 um each
cw_div_ip dip vss 5f
cw_div_in din vss 5f
cw_div_qp dqp vss 5f
cw_div_qn dqn vss 5f
xd250 vss rst c250 c250b vdd vss cmos_div2
xd125 vss rst c125 c125b vdd vss cmos_div2
cw_rst rst vss 40f

.control
* Cap the step at 10 ps. Every figure that a row reads stays within a tenth of its margin of a 2 ps run.
tran 2p 16n 0 10p
let half = v(vdd)[0] / 2
meas tran tin trig at=0 targ v(rstin) val=$&half rise=1
meas tran tout trig at=0 targ v(rst) val=$&half rise=1 td=3.3n
meas tran trel trig at=0 targ v(rstin) val=$&half fall=1
meas tran tclear trig at=0 targ v(rst) val=$&half fall=1 td=10.37n
meas tran tck trig at=0 targ v(ck) val=$&half rise=1 td=10.42n
meas tran supply avg i(vblock) from=11n to=16n
let assert = 1e12 * (tout - tin)
let edge = 1 + floor((tclear - tck) / 1n)
let release = 1e12 * (tclear - tck - (edge - 1) * 1n)
let current = -1e6 * supply
meas tran tin2 trig at=0 targ v(rstin2) val=$&half rise=1
meas tran tout2 trig at=0 targ v(rst2) val=$&half rise=1 td=3.7n
meas tran tclear2 trig at=0 targ v(rst2) val=$&half fall=1 td=10.67n
meas tran tck2 trig at=0 targ v(ck) val=$&half rise=1 td=10.72n
let assert2 = 1e12 * (tout2 - tin2)
let edge2 = 1 + floor((tclear2 - tck2) / 1n)
echo "rst_sync_assert_ps = $&assert"
echo "rst_sync_release_edge = $&edge"
echo "rst_sync_ck_to_rst_ps = $&release"
echo "rst_sync_supply_ua = $&current"
echo "rst_sync_assert_ck_high_ps = $&assert2"
echo "rst_sync_release_edge_ck_high = $&edge2"
.endc
.end
