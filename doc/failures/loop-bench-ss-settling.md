# Loop bench: the ss hold window was read before the loop had settled

## Cause
The closed loop starts with the line about 120 ps too fast and settles as a first-order loop. At ss its gain at the
lock point is near 0.05, so after the 55 cycles that the bench allowed the error still moved by several tenths of a
picosecond a cycle. Over the hold window of the CI run of commit 322417c the cycles fit an approach to −3.9 ps at
4.4 % a cycle, while the bench printed −7.3 ps (the mean of the last 16 cycles of the window).

## Fix
The loop now settles for 100 cycles before the hold window. In the run below the error reads −5.76 ps over cycles 101
to 116 and −5.56 ps over cycles 117 to 132, the ones that the bench averages. A fit of cycles 70 to 132 approaches
−5.42 ps at 5.9 % a cycle, so the printed figure lies within 0.15 ps of its limit. At tt the same means are −3.63 and
−3.56 ps, and the fit approaches −3.57 ps. These figures are from `signoff sim` of the loop bench at ss and tt on commit
370cd1b (schematic, main's comparator), which also runs the last 35 settling cycles, the hold window and the step at
reltol 1e-4 (failure note "Loop bench: the ff static error was mostly the solver's"). The longer settling and the
finer tolerance were not run apart at ss, so the move from the −3.9 ps of the fit to −5.56 ps is not split between
them.
