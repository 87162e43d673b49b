# vwin: false operating point with a res_xhigh_po ladder

## Cause
The first ladder used res_xhigh_po, whose model carries a voltage coefficient that makes a short piece (3 um) go
negative beyond a few tens of volts. In one of ten mismatch samples the operating point settled with ladder nodes at
-296 V and +7.6 V, and both flags stayed high for the whole run at 13.8 uA.

## Fix
The ladder is now res_high_po, whose model is linear, and only the single bias resistor (in series with a diode, so
its solution is unique) stays res_xhigh_po. Twenty mismatch samples at each corner then found the right point.
