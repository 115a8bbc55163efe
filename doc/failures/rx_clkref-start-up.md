# rx_clkref settled too slowly for the lane's start-up

The first clock reference filtered the clock pad with 2.5 kohm and 384 fF, then 5 kohm and 1 pF. The
reference starts from the pad's DC level, and at the slow corner it needed about 40 ns to come within 2 mV of
the wire's mean, while the lane compares bits from about 20 ns on. Until it settled the clock receiver's
threshold sat low on the clock wire, ckrxb rose 600 to 770 ps after ckrx instead of 500 ps, and the odd slicer
sampled near the data edges, so the slow lane made 2 errors in 127 bits. Both resistors are now a quarter as
large (1.25 kohm each). The 1 pF that holds the preamplifier's kickback is kept, the ripple stays at 4.5 to
6 mV, and the reference settles in 12 to 15 ns (benches/rx_clkref.sp, rx_clkref_settle_ns at typical and slow).
