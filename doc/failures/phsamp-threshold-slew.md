# phsamp: early/late threshold set by the tap-buffer edge

## Cause
The first sampler clocked each flip-flop straight from the tap buffer and fed its data through two inv_1. The
threshold (delay plus setup time) then depended on the tap buffer's edge rate and came out at 92 to 97 ps at tt and 133 ps
at ss, only 17 ps inside the 150 ps case that must set a flag.

## Fix
Clock and data now pass through inverter chains of two and four inv_1, so the flip-flop sees clean edges on both pins
and the threshold is two inverter delays plus the setup time. One inv_1 gate on the middle node of each clock chain
centres it: delta is 62, 78 and 110 ps at ff, tt and ss.
