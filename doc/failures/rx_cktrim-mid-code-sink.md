# rx_cktrim: threshold shift at the middle code

The first trim DAC copied its 16-unit sink on ref straight from the NMOS bias branch, and the binary PMOS sources from a PMOS diode fed by a second copy. The sink carried 14.7 uA and the 16 sources 19.8 uA at typical, so code 16 raised ref 12.6 mV above the pad mean and the untrimmed clock had 31 ps of duty error. The sink sits at 0.1 V on ref while the bias diode sits at 0.25 V, and the sources sit 1.1 V below vdd while the PMOS diode sits 0.53 V below it.

The sink is now copied from a 16-unit PMOS source at the same drain voltage as the binary sources, through an NMOS diode in weak inversion, and the sink device is 11% wider than that diode to make up for its lower drain voltage. The net current at code 16 is now under 0.6 of a unit (0.5 uA) at all four corners with ref at 0.1 V, and the bench shift at code 16 is -0.7 mV at typical and 0.5 mV at slow.

Run: operating points of rx_cktrim alone with ref held at 0.1 V at each corner (schematic), and `signoff sim signoff/lane.toml cktrim --corner slow`.
