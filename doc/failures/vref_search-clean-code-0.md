# vref_search: a receiver offset leaves code 0 error-free

The clockedge bench now takes its codes from the logic on the model that its own run measures, under the
sample's mismatch. At slow, mismatch sample 2 ended the receive die's bring-up in the error state with cause
4 in the reference search (ERROR 0x84), because code 0 was error-free (CI run on 818f106, bench
`clockedge`, run `slow_sample_2`). The error-free codes of that sample's model ran from 0 to 74.

The received zeros sit at ground, since the termination returns to ground, and with little
intersymbol interference at the far end the eye's lower edge lies only a few millivolts above it. At the
corners without mismatch the first error-free code is 2, about 3.6 mV. Code 0 of `rx_vref` is ground
itself. A receiver offset of a few millivolts toward the ones moves the decision threshold above the
zeros at code 0, so code 0 comes out clean. One of the 8 samples failed. The offsets bench gives -10 to
8 mV at 3 sigma, about 3 mV of sigma, so an offset beyond the 3.6 mV of the nominal edge is roughly a
one-in-seven event (an estimate from a Gaussian spread, not a count), and the specification allows 25 mV. The rule that an
error-free end code is an error had assumed a lower edge some 30 mV above ground (the design review,
finding 6).

The search now takes an error-free code 0 as the lower edge of the run, and only an error-free code 127
is an error. The lower edge can lie below the range only by the receiver's offset, so the centre that the
search sets lies at most half the offset below the eye's own centre, about 12 mV at the specification's
25 mV. An eye wider than the range at its top still ends in the error state, as does an input of all
zeros. The logic bench's case `eye_low_end` trains on an eye whose error-free codes reach code 0, and
`eye_whole_range` still ends in the error state. Sample 2's tables from the CI run give a reference code
of 37 with the changed search.
