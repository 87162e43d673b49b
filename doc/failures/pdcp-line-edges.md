# pdcp: the comparator balanced 23 to 69 ps off once its taps were driven as in the line

## Cause
The comparator bench used to drive t0 and t8 from identical paths, so it could not see a difference between their edges. Driven as in the line (t0 from the copy stage of inbuf, which takes a sharp edge, and t8 from a stage behind a stage), the net pump charge is zero with t8 lagging t0 at the tap buffer inputs by 29 ps at tt, 31 ps at ss and 24 ps at ff with vctrl at 0.5 vdd, and by 46 to 69 ps at 0.2 vdd with a 75 MHz reference. The starved edge at t8 is slower than the edge at t0, and the tap buffers cross their threshold at different points of the two.

## Fix
Not made in the comparator, because the cause is the edge at the tap. The stage cell is to carry a restoring inverter, so that every stage, the copy stage of inbuf included, takes the same kind of edge. The bench instantiates the stage and inbuf by name and will measure the new cells as they are.
With the restoring stage in place the same bench reads 3.6 ps at tt, −0.9 ps at ss and −1.7 ps at ff at 0.5 vdd, and
18.6, 13.7 and 11.0 ps at 0.2 vdd with the 75 MHz reference (schematic, `signoff sim` of the pdcp bench, 21 December
2026).
