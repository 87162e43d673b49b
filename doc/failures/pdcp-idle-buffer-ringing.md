# pdcp: the idle-node buffer rang and pumped charge with no phase error

The first closed loop at tt wandered by 300 ps with a period of about 20 reference cycles. A comparator run with fixed
input offsets showed why: with zero offset, the difference between the idle node and vctrl grew from 3 mV to over
100 mV in 36 cycles, swinging every 8 cycles, and each steering of the pump currents between the two nodes moved up
to 3 mV onto the loop capacitor.

## Cause
The unity-gain buffer that holds the idle node at vctrl is a two-stage amplifier whose output stage ran at three nb
units. Its transconductance was close to the input pair's, so the output pole and the right-half-plane zero of the
0.29 pF Miller capacitor sat near unity gain.

## Fix
The output stage runs at twelve nb units with a PMOS four times wider, and the Miller capacitor is 1.1 pF, so unity
gain lies well below the output pole and the zero. The same run shows idle within 4 mV of vctrl, and 0.9 mV a cycle
on the loop capacitor for 100 ps of offset of either sign.
