# Loop: gain of 1.3 a cycle between 0.7 and 0.8 vdd

## Cause
The line's delay does not follow I = I_floor + vctrl/R over the whole tracking range. At tt every band's delay falls by a factor of about 2.5 between 0.7 vdd and 0.8 vdd (band 3 from 11.48 ns at 1.26 V to 4.41 ns at 1.44 V) and then rises slightly towards vdd (4.51 ns), which points at the bias path leaving its linear range. Band 3 can hold a 75 to 150 MHz lock inside that step, and the model bench reads a loop gain of 1.31 a cycle there (1.28 V), against the 0.2 allowed, while the gain at the 150 MHz lock point in band 0 is 0.079. The delay-line bench stops at 0.7 vdd, so it never showed the step.

## Fix
Not fixed. The bias path must stay linear up to 0.8 vdd (or the tracking range must be narrowed in the plan), and the model bench's loop_gain_max row will show when it does.
