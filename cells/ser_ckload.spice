* Serialiser clock load replica
.subckt ser_ckload ck250 ck500i ck500q vdd vss mult=1
* mult stands for that many serialisers' clock inputs in one instance
* first clock stage of each ser_cmos8to2_clkbuf, loaded by the second stage's gate
xb250 ck250 vdd vss ser_ckload_stage mult={mult}
xbi ck500i vdd vss ser_ckload_stage mult={mult}
xbq ck500q vdd vss ser_ckload_stage mult={mult}
.ends ser_ckload

.subckt ser_ckload_stage ck vdd vss mult=1
xm1p ckob ck vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m={mult} $ as ser_cmos8to2_clkbuf
xm1n ckob ck vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u m={mult} $ as ser_cmos8to2_clkbuf
xm2p vdd ckob vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u m={mult} $ gate of the second clock stage
xm2n vss ckob vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u m={mult} $ gate of the second clock stage
.ends ser_ckload_stage
