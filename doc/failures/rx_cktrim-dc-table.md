# rx_cktrim: comparator table from operating points

The first trim table took each decision from the sign of ckrx less ckrxb at the DC operating point of the clock front end with the pad at the wire's mean. That sign follows the input offset of the receive path alone and misses the duty error that the preamplifier, limiter and tree add on a 1 GHz clock. With the first DAC the logic found code 11 from that table at typical, and the transient still showed 9.5 ps of duty error at that code.

The bench now takes the comparator's input from two short transients (code 16 and half a range toward the zero) and places it at every code on the line through them, using the DC shift of ref at each code. The trimmed code is then measured in its own transient.

Run: `python3 benches/cktrim.py` at typical (schematic).
