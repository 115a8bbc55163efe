# rst_sync: release on the third edge at slow_cold

The bench releases rstin about 100 ps before a ck rise. With 1 um devices in the first stage's pull-up stack and a 0.3u/0.6u inverter behind it, the stored node had not reached the inverter's trip point when ck rose and closed the stack, so the first stage cleared one cycle late and rst fell on the third ck rise. The stack is now 2 um per device and the inverter has equal 0.8 um devices, which lowers its trip point, and the release comes on the second rise at every corner.

Shown by benches/rst_sync.sp at the slow_cold corner (rst_sync_release_edge = 3, then 2).
