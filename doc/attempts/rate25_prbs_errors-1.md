# rate25_prbs_errors, attempt 1

The design is the lane as built at 2.5 Gb/s: cml_div2 and the cml2cmos converter of its reset release clocked
on inverted ck1g Q, as at 2 Gb/s. The run was `signoff sim signoff/lane.toml lane25 --corner slow` on 9b470c5
in a clean clone of that commit, with the drawn core extracted.

The lane sent 2 wrong bits in 129 (`bit_errors = 2`, `bits_compared = 129`). The serialiser's words reached the
CML latches within 1.0 ps of their closing edges (`handoff_setup_ps = 1.0361`, `handoff_hold_ps = 0.309982`),
and the same run missed `rate25_model_eye_width_agreement` with 30.4%. The cause is in the failure note
"Serialiser hand-off at 2.5 Gb/s and slow".

A trial of the same lane with the divider and its reset release on inverted ck1g I, half a UI earlier
(`--divider-phase i` on 4e065c5), sent no wrong bit in 131 at slow and 137 at typical, with 187.0 ps of setup
at slow. That phase has no circuit to select it by rate, so the design was not changed.
