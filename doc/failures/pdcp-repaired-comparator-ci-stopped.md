# pdcp: the repaired comparator's CI run was stopped, and its pump gain rose

## Cause
Commit f999204 held the resized front end (reset loop and latch turn-on devices sized for their wiring, phase splits
balanced on the extraction), the up cascodes MP44 and MP45 at W 64, the mirror-margin points in the comparator bench
and the model bench's zero-error charge from the warm-up events. Its clean-clone CI run (empty HOME, CI=true) ran
about twice as slow a process as the CI run of 39619cc: the model bench's line runs, which hold no pdcp, took 2.2
minutes each against 1.2 minutes alone, the model bench 42.9 and 44.3 minutes at tt and ss (27.7 and 27.0 in the run
of 39619cc), and each comparator sample 4.2 to 8.5 minutes (3.8 to 5.3). At that pace the run could not end within
the session, so it was stopped 48 minutes into its sign-off. Run alone afterwards, the comparator bench at tt took
268 s on the previous comparator, 270 s with the resized front end, 303 s with the wider cascode and the margin
points, and 266 s with both, and the model bench at tt took 1671 and 1677 CPU-seconds on the previous and the repaired
comparator, so the repairs themselves do not make the simulation slower.

The stopped run showed a second change. The model bench's charge-based pump gain at code 0 and mid-window rose from
66.7 to 110.2 µA at tt (100.4 at ss), k_min from 0.058 to 0.095 at tt (0.049 to 0.081 at ss) and k_max at ss from
0.098 to 0.160, while the mirrors' DC currents moved by less than 4 %. Run alone at tt the model bench read the same on both
comparators (66.7 and 110.2 µA, k_max 0.105 and 0.168). loop_gain_max allows 0.2 and read 0.152 at ff before, and the
run stopped before the model bench reached ff. The faster switch drivers probably let the switches
pass more of each pulse's current, which was not measured apart.

## Fix
Not fixed. The product keeps the previous release's comparator. The next step is to measure the pump gain of the
repaired comparator at ff and, if loop_gain_max is at risk, to scale the pump units with it, then to run the whole CI.
