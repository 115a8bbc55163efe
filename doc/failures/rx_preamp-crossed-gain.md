# rx_preamp: gain below 3 at two crossed corners

The preamplifier's gain is lowest at 0 V input common mode at every corner, because there the input pair's drains are closest to leaving saturation. The replica loop holds each load's drop at 0.3 vdd (0.34 V at 1.14 V), whatever the devices and resistors do. The pair stays saturated only while its drains sit less than about |Vt| above its gates.

With fast devices at 125 C and 1.14 V (fast_hot_low) a 4u/0.13u lv PMOS needs only 0.235 V of Vsg at 2 uA, against 0.38 V at slow and fast and 0.51 V at slow_cold (operating points of a diode-connected device at each corner). At 0 V input the drains are then about 0.1 V above the gates plus |Vt|, the pair runs in triode and the gain falls to 1.90 (2.74 at 0.1 V and 3.13 at 0.25 V input, `benches/rx_preamp.sp`, schematic).

With slow devices and bcs resistors (slow_bcs) the loads are smaller and the loop holds their drop, so the tail runs 494 uA instead of 413 uA at slow. The pair then works at a higher current density, with a lower gm/ID and a larger Vsg, and the gain at 0 V input is 2.87.

The gain of this stage is about twice the load drop times the pair's gm/ID, and the load drop cannot rise without pushing the pair into triode at 0 V input at fast_hot_low. A gain of 3 at these crossings needs a higher gm/ID, which means a wider pair, with more capacitance at the pad and at the outputs, or a pair that needs less headroom. Neither was tried, so the crossings stay open. The limiter's share of the misses at these crossings (its duty-cycle error and the threshold) is mended, as the crossed-corner document describes.
