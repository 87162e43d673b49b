# combiner bench: a longer step in the long run moved the 75 MHz spur by 0.8 dB

## Cause
The long run of a mismatch sample takes 833 points a reference period, and it costs about three quarters of the
sample. Fewer points were tried on seed 4 (ngspice on signoff's tt sample deck of commit 10bdb45, schematic,
22 December 2026), with the edges timed by the post script's linear interpolation and, to separate the two effects,
by a cubic fit through four samples around each crossing.

| Points a period | 150 MHz, linear | 150 MHz, cubic | 75 MHz, linear | 75 MHz, cubic |
|---|---|---|---|---|
| 833 (the bench) | −48.36 dBc | −48.34 dBc | −43.71 dBc | −43.72 dBc |
| 400 | −48.56 dBc | −48.94 dBc | −44.55 dBc | −44.50 dBc |
| 200 | −48.53 dBc | −48.62 dBc | −39.12 dBc | −39.06 dBc |

At 75 MHz the move comes from the simulation, not from the edge timing, and it is not monotonic in the step. At
150 MHz with 400 points the linear edge timing itself moves the figure by 0.38 dB. A run finer than 833 points,
which would show how far the bench's own figure lies from a converged one, was not made.

## Fix
None. The long run keeps 833 points a period in every sample and 400 in the duty runs, whose printed spur no row
holds.
