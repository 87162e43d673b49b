# vwin: slow comparator response

## Cause
The second-stage device of each comparator was W 4 L 4 to match the mirror exactly, and its 16 um2 gate loaded the
first stage's output at 0.25 uA. A 20 mV overdrive step took 0.3 to 0.46 us at ss, and a 20 mV/us ramp moved the
measured thresholds by up to 20 mV.

## Fix
The second-stage device is W 1 L 1 (W 0.5 L 1 on the low side), which keeps twice the mirror's W/L. The systematic
offset stays under 1.5 mV and the response to a 20 mV step is 100 to 135 ns at ss.
