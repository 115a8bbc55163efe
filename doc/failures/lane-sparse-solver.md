# Lane edges moved by the Sparse solver

The first 25 ns of the lane deck at typical (schematic) were run four ways: ngspice's default Sparse 1.3 solver with trapezoidal integration, KLU with trapezoidal integration, Sparse with gear integration, and KLU with trtol 25. KLU and gear agreed within 5.5 ps on every ck250, pad and slicer clock crossing, and KLU with trtol 25 stayed within 4.4 ps of gear. The Sparse run with trapezoidal integration, which the lane had used until then, put single crossings up to 42 ps (transmit data pad), 39 ps (transmit clock pad) and 26 ps (ck250) away from both, with no common sign. Such an error moves the worst slicer edge that `clock_offset_ps` reports, so the lane's decks now set `.option klu trtol=25`.

The same runs set the lane's cost. Over those 25 ns the Sparse deck with pulse clocks took 10974 transient iterations. Sine clock sources, which set no breakpoints, brought that to 9218. KLU with trtol 25 brought it to 6127, 44% fewer than the first deck. Gear integration took 12738, and a 50 ps maximum step or looser abstol and vntol saved nothing.

The runs that showed it were the lane deck of `benches/lane_deck.py` cut at 25 ns, with the solver and trtol options added before `.end` and `rusage all` after the transient, each with the same waveforms compared crossing by crossing.
