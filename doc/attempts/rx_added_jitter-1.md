# Pattern jitter added by the receive front end at slow

The front end may add at most 50 ps of peak-to-peak pattern jitter to that of the data pad. The receive bench (`run_receive` in `benches/lane.py`, PRBS7 through the channel, the lane's fixed codes) gave the figures below (schematic) before and after the preamplifier and limiter changes of the failure note "rx_limit: slow crossings and pattern jitter at the slow corner".

| Corner | pad_pattern_jitter_ps | rx_pattern_jitter_ps before | rx_pattern_jitter_ps after | added after |
|---|---|---|---|---|
| typical | 19.4 | 47.6 | 40.1 | 20.7 |
| slow | 47.4 | 172.0 | 103.3 | 55.9 |
| slow_cold | 34.8 | 105.1 | 80.0 | 45.2 |
| fast | 6.1 | 12.0 | 12.1 | 6.0 |

The slow corner misses by 6 ps. Almost all of what remains is a difference between the rising and falling delays, not a spread within either direction (12 ps or less each). It grows from 47 ps at the pad to 59 ps behind the preamplifier and 89 ps behind the limiter, because the lane's fixed reference code (36) sits 19 mV below the middle of the received swing at slow, so rising and falling edges reach each stage with unequal overdrive. Wider limiter input pairs and a preamplifier with smaller loads each reached 50 to 53 ps, but cost the preamplifier its bandwidth or its gain of 3 (failure note "rx_preamp: bias current and gain that moved with the corner"). A reference placed at the middle of the swing, as the reference search will place it, removes the cause but was not run here.

With these cells the lane made no error in 127 bits at slow and at slow_cold (`signoff sim signoff/lane.toml lane`, schematic), with the slicer clocks 21.9 ps and 16.8 ps from the eye centre.
