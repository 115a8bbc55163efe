# Flow: the detailed router's cost

At 40% utilisation the detailed router's first pass left 8,752 violations and took 20.6 CPU minutes, and the
second took 19.7 CPU minutes for 3,351, when the run was stopped (commit 45f0fb2). Most violations were Metal2
shorts and spacing. Every pin of the kit's cells is on Metal1, and the Metal2 pads of Via1 on neighbouring
tracks are 0.19 um apart where the rule asks 0.21 um, so packed cells make the router stagger its vias pin by
pin. The router's first three passes reroute every net whatever the count, so their cost is what matters.

| Utilisation, padding | Commit | First pass | Router | Whole flow |
|---|---|---|---|---|
| 40%, none | 45f0fb2 | 20.6 CPU min, 8,752 violations | stopped after the second pass | |
| 30%, 1 site | 45f0fb2, overridden | 11.6 CPU min, 7,305 | 37 CPU min, 5 passes | 3,297 CPU s |
| 20%, 2 sites | 45f0fb2, overridden | 8.0 CPU min, 6,333 | 714 s wall, 4 passes | 3,818 CPU s |
| 20%, 2 sites | 9c4943a's constraints | 6,214 violations | 4 passes | 2,192 CPU s |

Padding also cut the pin-access step, which runs in global and in detailed routing, from about 150 s to about
13 s. The 20% run on 45f0fb2 then spent most of its time in five rounds of antenna repair on one net, each a
further routing pass, which the later constraints, with 1,450 fewer hold buffers, did not need. The flow keeps
20% and two sites of padding.
