CMOS divide-by-two chain from 500 MHz and from 1 GHz
* supplies
vblock vdd_b 0 {vdd}
vfast vdd_f 0 {vdd}
vload vdd 0 {vdd}
vgnd vss 0 0

* ck500 from 100 ohm, 50 ps edges, first rise at 1.0 ns
vck src 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
rck src ck500 100

* ckrx stand-in at 1 GHz from 100 ohm, 50 ps edges
vck1 src1 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
rck1 src1 ck1g 100

* reset from 100 ohm, released 0.7 ns after the ck500 rise at 5 ns
vrst rsrc 0 pwl(0 {vdd} 5.65n {vdd} 5.75n 0)
rrst rsrc rst 100

* 500 to 250 MHz under test, 250 to 125 MHz as its load
xdut ck500 rst ck250 ck250b vdd_b vss cmos_div2
xnext ck250 rst ck125 ck125b vdd vss cmos_div2

* serialiser on ck250 and the other 15 serialisers' clock inputs, data and other clocks held low
xser vss vss vss vss vss vss vss vss ck250 vss vss rst sq0 sq1 vdd vss ser_cmos8to2
xserload ck250 vss vss vdd vss ser_ckload mult=15

* ck250 spine, 0.85 mm each way
cw_ck250 ck250 vss 340f

* 1 GHz to 500 MHz under test, loaded as ck500r is in the receiver
xfast ck1g rst ck500r ck500rb vdd_f vss cmos_div2
xfastnext ck500r rst ck250r ck250rb vdd vss cmos_div2
xdes vss vss ck1g ck500r ck250r vss r0 r1 r2 r3 r4 r5 r6 r7 vdd vss des2to8
xdesload ck1g ck500r ck250r vdd vss des_ckload mult=15

* ck500r spine, 0.85 mm each way
cw_ck500r ck500r vss 340f

.control
* A 20 ps cap on the internal step, because without one ngspice caps it at the 2 ps print step,
* which cost 264 CPU s against 31 s for the same figures within 2 ps.
tran 2p 30n 0 20p
let half = v(vdd)[0] / 2
meas tran tck trig at=0 targ v(ck500) val=$&half rise=1 td=5.75n
meas tran tq1 trig at=0 targ v(ck250) val=$&half rise=1 td=5.75n
meas tran tq2 trig at=0 targ v(ck250) val=$&half rise=2 td=5.75n
meas tran tq3 trig at=0 targ v(ck250) val=$&half rise=3 td=5.75n
meas tran tqf trig at=0 targ v(ck250) val=$&half fall=2 td=5.75n
meas tran t125 trig at=0 targ v(ck125) val=$&half rise=1 td=5.75n
meas tran supply avg i(vblock) from=14n to=30n
let first = 1 + floor((tq1 - tck) / 2n)
let delay = 1e12 * (tq1 - tck)
let period = 1e9 * (tq3 - tq2)
let duty = 100 * (tqf - tq2) / (tq3 - tq2)
let skew = 1e12 * (t125 - tq1)
let current = -1e6 * supply
echo "cmos_div2_first_toggle_edge = $&first"
echo "cmos_div2_delay_ps = $&delay"
echo "cmos_div2_period_ns = $&period"
echo "cmos_div2_duty_pct = $&duty"
echo "cmos_div2_ck125_skew_ps = $&skew"
echo "cmos_div2_supply_ua = $&current"

* time the 1 GHz case over ten output periods
meas tran tg0 trig at=0 targ v(ck1g) val=$&half rise=1 td=5.75n
meas tran tr1 trig at=0 targ v(ck500r) val=$&half rise=1 td=5.75n
meas tran tr2 trig at=0 targ v(ck500r) val=$&half rise=2 td=5.75n
meas tran tr12 trig at=0 targ v(ck500r) val=$&half rise=12 td=5.75n
meas tran trf trig at=0 targ v(ck500r) val=$&half fall=2 td=5.75n
meas tran supply1 avg i(vfast) from=10n to=30n
let first1 = 1 + floor((tr1 - tg0) / 1n)
let delay1 = 1e12 * (tr1 - tg0)
let period1 = 1e9 * (tr12 - tr2) / 10
let duty1 = 100 * (trf - tr2) / (tr12 - tr2) * 10
let current1 = -1e6 * supply1
echo "cmos_div2_1g_first_toggle_edge = $&first1"
echo "cmos_div2_1g_delay_ps = $&delay1"
echo "cmos_div2_1g_period_ns = $&period1"
echo "cmos_div2_1g_duty_pct = $&duty1"
echo "cmos_div2_1g_supply_ua = $&current1"
.endc
.end
