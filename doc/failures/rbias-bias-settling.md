# rbias: line delay drifted for 20 cycles after the line started switching

## Cause
The starve devices couple their drain swings into vbp and vbn, and the replica diodes carried only 0.75·I, so the bias nodes (about 5 pF on vbp) recovered with a time constant near 80 ns. The delay measured on the second edge was 7 to 9 % short of its settled value, and a lock would have chased it for tens of cycles.

## Fix
The replica runs at 4·I from sixteen pb units with devices scaled to match, and the PMOS starve device went from 64/1 to 48/0.75 to cut its gate load. The third edge is now within 0.3 % of the settled delay.
