# model bench: the stage kick named a node that the watched edges did not hold

## Cause
When the stage gained its restoring inverter, the charge kicks for the stage's delay sensitivity moved from the tap
t4 to the starved node inside stage 4. The list of watched nodes still held t4 only, so the kick plan found no edge
time for the new node and the bench stopped at the jitter step at every corner (KeyError on xline.xst4.ramp), after
about 25 minutes of block measurements.

## Fix
The starved node is watched, and its falling crossing is taken as the first after t4's edge less a sixteenth of a
period, because it leads t4 by only the restoring inverter's delay.
