* clock wire mean reference
.subckt rx_clkref pad ref vss

* Two RC sections: the first takes the 1 GHz edges, the second the triangle that is left
* and the preamplifier kickback through its ref gate.
* Neither has a DC path, so the mean of ref equals the mean of the pad exactly.
xrfirst pad mid vss rppd w=0.5u l=2.35u b=0 $ 1.25 kohm, with 384 fF a 0.5 ns first pole
xcfirst mid vss cap_cmim w=16u l=16u $ 384 fF
xrsecond mid ref vss rppd w=0.5u l=2.35u b=0 $ 1.25 kohm, with 1 pF a 1.25 ns pole against ripple and kickback
xcsecond ref vss cap_cmim w=26u l=26u $ 1 pF, holds the preamplifier kickback to about 5 mV
.ends rx_clkref
