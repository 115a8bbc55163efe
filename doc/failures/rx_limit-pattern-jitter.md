# rx_limit: slow crossings and pattern jitter at the slow corner

The receive bench (`run_receive` in `benches/lane.py`, the `blocks` bench) drives PRBS7 through the channel to the data pad and the forwarded clock to the clock pad, and times every crossing of `sl - slb` against the ckrx edge before it. With the first limiter the crossings at the slicer inputs spread over 171 ps at slow against 47 ps at the pad, and over 47 ps at typical against 19 ps (schematic). Timing each stage separately showed that almost all of the spread came from the limiter. Its rising crossings moved 53 ps with the pattern, and its rising and falling delays differed by 86 ps more than at the pad.

The limiter's tail drew 103 uA at slow, not the 200 uA its comment gave, because its rppd reference follows vdd less one Vsg and the tail had only 0.21 V across it. The load nodes therefore swung only about 0.4 V around the trip point of the first inverters. They crossed 80 to 90 ps after the preamplifier's outputs, and the inverters behind them took another 270 to 320 ps on that slow input. The delay through these two steps depends on how far the node has settled before each edge, which is the pattern dependence. At slow the lane's fixed reference code also sits 19 mV below the middle of the received swing. The rising and falling overdrives then differ, and every slow stage turns that difference into a rise to fall delay difference.

The limiter now runs about 270 uA at slow from a 60u tail, its input pair is 8u with the bulks on the tail, the cross-connected loads are 0.8 of the self loads, and the first inverters are 3u/1.5u. The preamplifier's bias is now set by a replica of one load, so its loads drop 0.33 to 0.39 V at every corner, and its loads went from 1.8 to 1.5 kohm with about 420 uA at slow. Its gain stays at least 3.0 and its bandwidth above 1.6 GHz. With both changes the spread at slow fell to 103 ps, 56 ps more than at the pad.

These changes were tried and not kept. A smaller first inverter (1u/0.5u) doubled the spread at slow, because it could not drive the output stage. A 12u input pair gave the same spread as the 8u pair but cut the preamplifier's bandwidth to 1.2 GHz at slow_cold. Raising the limiter's current beyond about 300 uA gave nothing more, and a preamplifier with 1.27 kohm loads reached +50 ps at slow but had a gain of only 2.9.

The limiter's tail still stays out of saturation at every corner, with 0.07 to 0.15 V across it. The input pair's Vsg and the preamplifier's 0.33 V output level take the rest of the supply. Its current therefore follows the headroom and spreads from about 250 uA at slow_cold to 570 uA at fast. The crossing level is held by the replica loop. The slow corner stays 6 ps over the 50 ps that the front end may add, as the attempt record "Pattern jitter added by the receive front end at slow" describes.

Runs: the receive bench at each corner through `measure/spice.py` (figures `pad_pattern_jitter_ps` and `rx_pattern_jitter_ps`). The stage-by-stage timing came from the same run's waveforms of `pa_p - pa_n`, the limiter's load nodes and `lo - lob`.
