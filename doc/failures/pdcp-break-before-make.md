# pdcp: steering switches opened before the other side closed

## Cause
Each switch pair was driven by an inverter and a matched transmission gate, so near the crossing both switches of a
pair were off, and the 1 µm switches could not settle the source and sink nodes (about 60 fF each) within the pulse.
The charge left on those nodes reached vctrl unevenly for the two sides, and the comparator read −92 ps at 0.5·vdd.

## Fix
A NOR latch drives the PMOS pair and a NAND latch the NMOS pair, so both switches of a pair conduct while they change
over, and the switches are 6 µm and 3 µm wide. The same test reads under 1 ps at 0.5·vdd.
