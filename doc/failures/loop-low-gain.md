# Loop: gain of 0.025 a cycle at 150 MHz

## Cause
The pump ran at twice the stage current, as planned for a line whose delay is inversely proportional to its current.
The line's delay holds a part that the current does not control (tap-buffer and combiner loads switched by the
inverter itself), so band 0 moves only 2.4 ns/V over the window against about 5 ns/V expected, and the loop gain
came out at 0.025 against the 0.03 floor.

## Fix
The pump runs at four times the stage current (sixteen nb units), which puts the gain near 0.05 at 150 MHz.
