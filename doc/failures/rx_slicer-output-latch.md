# rx_slicer: NAND latch too slow at slow

The first slicer put a NAND SR latch with 1.2 um devices straight on the StrongARM outputs. Clock to q was 158 ps at typical and 222 ps at slow, because q rose through one weak PMOS into 30 fF and fell only after the other NAND had switched. The output stage was replaced by pull-up PMOS devices driven from the latch nodes, pull-down NMOS devices driven through inverters skewed to a high trip point, and weak keepers. With the same 60 ps clock edge the slicer then gave 124 ps at slow and 137 ps at slow_cold.

Run: a transient of rx_slicer on a 1 GHz clock and a 1 Gb/s pattern into a des2to8 input and 10 fF of wire, `SIGNOFF_CORNER=slow`, clock to q measured from ck at mid-rail.
