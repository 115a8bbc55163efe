# rst_sync: second stage fed from a keeper-held node

In the first 28-transistor version the second stage's transmission gate was driven straight from the first stage's storage node, which only a weak keeper holds while ck is high. Every ck rise shared that node with the second stage and pulled it to about 0.4 V, so the chain never settled and rst stayed high from power-up, before and after the rstin pulse. The second stage now takes the first stage's inverter output, and the last stage uses a NOR with rstin to keep the assert polarity, which brings the cell to 31 transistors.

Shown by benches/rst_sync.sp at the typical corner (measure tout failed, then rst_sync_release_edge = 2).
