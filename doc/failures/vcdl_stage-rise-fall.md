# vcdl_stage: rising edges 1.8 times slower than falling edges

## Cause
The inverter PMOS was drawn at L = 0.3 µm, where the 1.8 V PMOS threshold is about 0.9 V (1.0 V at ff, −40 °C) against 0.6 V for the NMOS. The pull-up began only after the input had crossed mid-rail, so tap intervals alternated and the combined output duty would have been about 35 %.

## Fix
The inverter PMOS is at L = 0.15 µm (threshold about 0.67 V) and the replica PMOS in rbias is 1/1.25 of its scaled size, so the stage pull-up runs 25 % above the pull-down current. Tap duty (odd against even intervals) is now 47 to 51 % over every band and corner.
