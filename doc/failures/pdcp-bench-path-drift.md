# pdcp bench: t0 and t8 paths drifted apart before the measured cycles

## Cause
Once the bench drove t0 from inbuf and t8 from a stage behind a stage, the two taps no longer shared one path. At 0.2 vdd the difference t8 - t0 moved by about 200 ps over the first ten cycles while the bias settled, and the pump moved vctrl by 50 mV meanwhile, which moves the path of two starved stages against the path of one. A skew found in a short calibration run then missed the measured cycles by up to 170 ps, and the error at 0.2 vdd read 84 to 268 ps.

## Fix
The pump is enabled only after six cycles at zero offset, and the calibration run measures the skew on the sixth cycle of the same schedule. The measured offsets then sit 35 to 65 ps from the ones that were set, because the bias still settles a little after the sixth cycle, but they stay constant through each group of cycles and the zero-charge point falls between or near them, which the interpolation needs.

At ss and 0.2 vdd the two starved stages of the t8 path lost the 150 MHz pulse altogether, and the bench stopped on a failed measure. The line at 0.2 vdd in band 0 runs near a 75 MHz lock, so that run now takes a 75 MHz reference.
