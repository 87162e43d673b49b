# pdcp bench: a longer time step saved little and moved the code 3 error

## Cause
The bench limits the step to 20 ps, and a longer limit was tried to cut its cost. Between the reference edges the
circuit is not quiet: some node of inbuf, the tap buffers or the gates that load the taps is switching at nearly
every moment, so truncation error alone holds the step near 15 ps (50 to 80 steps a nanosecond over the whole
period at 150 MHz). The 20 ps limit therefore binds only part of the time. The table below gives each point's
figure and its Newton iterations, on which the run time follows. These were ngspice runs of signoff's tt deck of
commit 10bdb45 (schematic, no mismatch, one point a run, 22 December 2026).

| Step limit | Code 0, 150 MHz | Iterations | Code 3, 75 MHz | Iterations |
|---|---|---|---|---|
| 10 ps | −2.061 ps | 32219 | −1.937 ps | 57850 |
| 20 ps (the bench) | −1.995 ps | 26575 | −1.954 ps | 39872 |
| 30 ps | | | −2.108 ps | 35153 |
| 40 ps | | | −1.961 ps | 32917 |
| 50 ps | −2.101 ps | 25425 | | |
| 100 ps | −2.075 ps | 25286 | | |
| none (1 ns) | −2.050 ps | 25178 | −2.190 ps | 30975 |

At 150 MHz the limit costs about 5 % of the iterations. At 75 MHz it costs up to 22 %, but the code 3 error then
moves by up to 0.25 ps, and not steadily with the step, while the 20 ps figure lies within 0.02 ps of the 10 ps one.
A looser truncation tolerance (trtol 14 at 20 ps) moved code 3 by 0.60 ps.

## Fix
None. The 20 ps limit stays. The saving at 150 MHz is smaller than the run-to-run spread of CPU time on a shared
machine, and at 75 MHz it would move the figure of a row that holds by 1.5 ps (pdcp_static_error) by a quarter of a
picosecond.
