# Operating points of the lane and the receive deck

After the receive front end, the clock chain, the driver and the damped vddq rail were joined, the whole
`signoff run` found no operating point for the lane at typical and slow, and none for the receive deck of the
`rxblocks` bench at any corner. ngspice ended its gmin and source stepping with "trouble with diodevdd_2kv" at
a pad's ESD diode. The same lane deck converged at fast and slow_cold, where the rails' nodeset had been added
for the fast lane.

Operating-point runs of the failed decks (the lane deck with `op` in place of `tran`) showed that no single
setting served every corner:

| Lane deck | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| with the rails' nodeset | fails | fails | converges | converges |
| without the nodeset | converges | converges | fails | converges |
| nodeset and a 1 Tohm shunt (`rshunt`) | converges | converges | fails | fails |

The lane therefore solves a failed operating point once more with the other setting, which covers all four
corners, and says so in its log. A failed attempt cost 53 CPU seconds at typical and at slow, so the first run
takes the nodeset only at the corners below 0 C (slow_cold and fast), where it converged.

Three other starts were tried and failed at some corner: a 1 Tohm shunt without the nodeset (slow_cold and fast, in
operating-point runs of the lane deck), and, with the B bit sources of the attempt record "Lane CPU time: B sources
in place of the PWL bit sources", a nodeset on every node of the package and the grid (all corners but slow,
operating-point runs) and ngspice's transient operating point alone, without gmin and source stepping (the lane at
typical and slow).

The receive deck, which has ideal supplies, converges at typical with a 1 Tohm shunt at every node and fails
without it, so it carries `.option rshunt=1e12`, about 1 pA at a volt.
