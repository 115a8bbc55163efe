# Divider decks: wire loads one node off

When the drawn cells' wire loads were moved out of the cells into the decks, each capacitor in
benches/divider.sp and benches/cml_div2.sp landed on the node before the one it was meant for:
the 340 fF spine loads sat on inn (the clock buffer's 50 ohm input) and ckp instead of ckp and
ckn, the mux output loads on ckn and mxp instead of mxp and mxn, and the 5 fF converter wires on
rst, ip, in and qp instead of ip, in, qp and qn. The clock into the divider was then unbalanced,
with no spine load on ckn. The capacitors now sit on the nets that their names and comments give.
The same shift is in the wire loads of benches/cml_clkbuf.sp, benches/cml_mux2.sp,
benches/handoff.sp, benches/rst_sync.sp and benches/ser_cmos8to2.sp, which are not changed here.

It was found by reading the decks against the removed lines of cells/cml_div2.spice,
cells/cml_clkbuf.spice and cells/cml_mux2.spice.
