# Drawn core: wide-line space and substrate ties

The clock buffer and the mux passed the kit's KLayout deck in signoff while breaking two of the kit's rules. In the
clock buffer each input pair unit and xmrs had its Metal2 source band 0.21 um from its drain plate, both wider than
0.39 um, against the 0.24 um of M2.e (13 places). The middle of its input pair row lay over 20 um from every
substrate tie, against LU.b (6 parts of N+ Activ), because the ties sat only on the spurs at the row's ends and
under the vss rail. In the mux the replica branch's Metal3 plates were 0.21 um apart (M3.e, 2 places). The deck
compares a metal with its own wide part, which finds no pair here, and passes an N+ Activ shape that touches the
zone of a tie anywhere.

The plates now keep 0.24 um (`kit.MX_WIDE_SPACE`), with the same cuts as before, and a row of ten ties on a Metal1
line between the clock buffer's tail and pair rows holds every part of the pair row within 6 um of a tie (the
farthest part of N+ Activ in the cell was 21.1 um from a tie, and is now 10.6 um). `layout/rules.py` checks these
rules on every edge pair and every part of N+ Activ, and its test draws each cell.

Runs: `python3 layout/rules.py build/gds/*.gds` after `make layout` found the 21 misses on the drawings of commit
54a9d07 and none after the change, where `signoff run signoff/cml_core.toml --only drc,lvs` passes both checks.
