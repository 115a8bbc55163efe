# Hand-off deck at fast with the extracted divider

The first drawing of the divider at twice the current (clock row ordered cks, ckh, ckh, cks) found no operating
point in the serialiser's hand-off deck at fast. Dynamic gmin, true gmin and source stepping and then the
transient operating point all failed, with every node NaN ("trouble with node ckip"). The same extracted netlist
ran the divider bench at fast (3.5 GHz), and the hand-off deck converged at fast with the schematic divider and
with the previous drawn divider.

The extracted netlists differ only in the order of their devices and nets, so this is the operating-point luck
that "Lane operating point: Newton divergence" describes, not a fault of the drawing. In an operating-point test of
the hand-off deck at fast (the deck with its transient stopped at 20 ps), the failing netlist failed again, and
three other orders of the same drawing converged on dynamic gmin stepping: the clock row ordered ckh, cks, cks, ckh,
the force row ordered partner first, and the bias block placed west of the master.

The divider now uses the clock row ordered ckh, cks, cks, ckh, which is the same A B B A matching and carries the
same wiring capacitance on every output (26.2, 25.3, 25.2 and 26.0 fF). The deck itself still depends on this
luck, and a convergence aid in the deck would remove it.
