* Damped vddq decoupling
* The series rppd holds the sixteen-slice bank near the rail's characteristic impedance, so the MIM
* against the bump and package loop rings with a Q near 1 instead of 5. The rppd sits under the MIM.
.subckt decap_vddq rail vss slices=1
xmim rail damp cap_cmim w=20u l=20u m={12*slices} ; 7.2 pF a slice, three quarters of the slice's vddq MIM
xdamp damp vss vss rppd w=20u l=1u b=0 m={slices} ; 16.5 ohm a slice, 1.0 ohm for sixteen slices, near sqrt(L/C) of the rail
.ends
