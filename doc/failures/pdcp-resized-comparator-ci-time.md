# pdcp: the resized comparator ran too slow for CI and raised the pump's charge gain

## Cause
Commit f999204 held the resized front end (reset loop and latch turn-on devices sized for their wiring, phase splits
balanced on the extraction), the up cascodes MP44 and MP45 at W 64, the mirror-margin points in the comparator bench
and the model bench's zero-error charge from the warm-up events. Every comparator, model and loop run simulates the
extraction of pdcp, and the extraction of this comparator ran about 1.6 times slower than the previous one. The
comparator bench at tt took 6.7 minutes on a loaded machine (3.9 minutes in the CI run of 39619cc), each of the 30
mismatch samples 4.2 to 8.5 minutes (3.8 to 5.3), and the model bench 42.9 and 44.3 minutes at tt and ss (27.7 and
27.0). The clean-clone CI run of f999204 (empty HOME, CI=true, nothing else running) was stopped 48 minutes into its
sign-off, when the model bench had just started at ff and the loops at ss and ff were still running. With the
pump-mirror fault's model bench after the spec group, it would have ended after about 120 minutes here, and CI here
runs about 10 % slower than this machine.

The same runs showed a second change. The model bench's charge-based pump gain at code 0 and mid-window rose from 66.7
to 110.2 µA at tt (100.4 at ss), k_min from 0.058 to 0.095 at tt (0.049 to 0.081 at ss) and k_max at ss from 0.098 to 0.160, while the mirrors' DC currents
moved by less than 4 %. The faster switch drivers probably let the switches pass more of each pulse's current, which was not
measured apart, and loop_gain_max (0.2, met with 0.152 at ff before) was not reached at ff in that run.

## Fix
Not fixed. The product keeps the previous release's comparator. The next step is to find which change costs the
simulation time (a run of the extracted comparator with each change alone, counting time points), to keep the
overlap fix with a cheaper drawing, and to run the model bench at ff on it before the whole CI run.
