# cmos_div2: slow rise through the slave gate

With equal 0.5 um devices in the slave transmission gate, q fell 319 ps after ck but rose after 202 ps. The falling output needs a high level passed into the NOR's 5 um of gate, which only the gate's PMOS passes well. The slave gate's PMOS is now three times its NMOS, and the two edges land within 4 ps of each other (duty 49.9% at typical).

Shown by a scratch copy of benches/cmos_div2.sp that times both output edges of the first stage, at the typical corner (rise 202 ps and fall 319 ps, then 207 ps and 203 ps).
