# vcdl: first edge swallowed in the bands with open capacitor switches

## Cause
An open band switch leaves the bottom plate of its capacitor floating, and from a DC start it sits at 0 V under a tap that is high. The first fall of that tap drives the plate below ground until the switch and its junction conduct, which loads the tap with the full capacitor and slowed that edge by about 0.5 ns a stage. The first reference pulse shrank to nothing by stage 5, and edge counts in the testbench paired the wrong edges.

## Fix
In operation this happens once after a band change and the loop absorbs it. The testbench starts the floating plates at their periodic level with .ic and times each tap from half a period before its expected crossing, so a lost warm-up pulse cannot shift the count.
