# rx_slicer: slow decisions after a late data change at slow_cold

Once the bench clocked the slicers from rx_clkbuf and fed them 2 Gb/s data through rx_dbuf, clock to q at slow_cold was 186 ps. The old bench had hidden this because its data changed 500 ps before each decision. In the lane, data can change 250 ps before the decision, while the precharge is still going on. The 0.8 um and 0.5 um precharge devices then left an at 1.07 V, and the input device that had just turned off had already charged the tail to 0.7 V. The decisions that followed a data change took 40 ps longer than the others. Doubling the precharge devices brought the worst decision to 148 ps. A 20 um tail, 6 um PMOS devices in the skewed inverters and the tree's faster edge (104 ps at slow_cold) then gave 141 ps. rx_ckload follows the new tail and precharge sizes.

Run: `SIGNOFF_CORNER=slow_cold python3 -m measure.spice benches/rx_slicer.sp` (figure rx_slicer_ck_to_q_ps) with the old slicer, with doubled precharge devices, and with the present cell.
