# rx_limit: clock trim under mismatch moved by one added device

With the new limiter and a 100 fF capacitor on its vtrip node, the clock trim bench under mismatch at typical (`signoff sim signoff/lane.toml cktrim --corner typical`, 8 fixed-seed samples, schematic) gave a trimmed ckrx duty error of 0.18 to 4.91 ps, one sample over the 4 ps share. The same bench without the capacitor gives 0.48 to 1.40 ps, and the limiter's nominal figures are the same either way.

The capacitor changes no operating point, so the difference comes from the draw. It adds a device with its own mismatch, and the fixed seeds then give the devices after it other values. The trim nulls the difference of the duty errors of ckrx and ckrxb and not the error that they share. The shared part comes mostly from the limiter's output stage, and `benches/rx_limit.sp` under 12 mismatch seeds at typical gives it a spread of 2.3 ps rms with the earlier limiter and 2.5 ps rms with the present one. Together with up to half a trim step of residue, one sample in eight can therefore pass 4 ps whichever limiter is used. The draw that failed is a property of the trim, which `signoff/pending` already lists under the clock receiver's trim.

The capacitor was left out because it moved no figure. The trim's margin under mismatch is not mended here.
