* Damped core decoupling
* The series rppd holds each die's core bank near the rail's characteristic impedance, so the MIM
* against the bump and package loop no longer rings near 0.9 GHz. The rppd sits under the MIM.
.subckt decap_vdd rail vss slices=1
xmim rail damp cap_cmim w=20u l=20u m={20*slices} ; 12 pF a slice, 20 of the slice's 28 vdd MIM cells
xdamp damp vss vss rppd w=20u l=1u b=0 m={slices} ; 16.5 ohm a slice, 1.0 ohm for seventeen, near sqrt(L/C) of the rail
.ends
