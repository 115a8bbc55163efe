* Pad with ESD diodes
.subckt pad_esd pad vdd vss
* clamps
xup vdd pad vss diodevdd_2kv ; kit 2 kV pair, 54 fF together at 0.1 V
xdown vdd pad vss diodevss_2kv ; kit 2 kV pair

* The kit's bondpad model is empty, so the pad metal is a wire-load estimate that brings
* the pad to 200 fF with the diodes.
cw_pad pad vss 146f ; pad metal and landing, 730 um equivalent at 0.2 fF/um
.ends
