# vcdl_stage: t0 and t8 carried different edges

## Cause
inbuf's stage copy was driven by a restored reference edge, while stage 8 was driven by the slow ramp of stage 7, and
every tap was itself a starved node. The two ends of the line therefore crossed their tap buffers' thresholds at
different points of differently shaped ramps. In the first closed loop the comparator pins balanced 5.8 ps apart
while the taps read 20.2 ps of static error at tt. The inverting stages also split the output duty between the pull-up
and pull-down delays (295 and 239 ps at vctrl = vdd would have given 55 %).

## Fix
Each stage drives its tap through a restoring inverter behind the starved node, so every stage input, inbuf's copy
included, is driven by a restored edge and every tap, t0 and t8 included, carries the same edge and load. The stage
no longer inverts, so the NMOS starve device times every rising tap edge. The combiner sets and clears each output
pulse from rising tap edges only. The tap duty read by the delay-line bench stays within 49.94 to 50.08 % at tt, ss
and ff while the pulse's trailing edge runs 0.9 to 4.2 % faster than its leading edge. The closed loop at tt now reads
10.2 ps of static error at the taps, with the comparator pins 4.6 ps apart.
