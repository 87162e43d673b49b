# Loop bench: the ff static error was mostly the solver's

## Cause
The closed-loop deck ran at ngspice's default reltol of 1e-3, while the comparator bench runs at 1e-4. In lock the
pump's UP and DN charges nearly cancel, and an error of 1e-3 on each leaves a net charge that the loop corrects by
moving its balance point. Run again from the lock vctrl at ff with reltol 1e-4, the loop balanced at −6.0 ps at the
taps and −3.6 ps at the comparator pins, against −11.5 and −9.4 ps at the default from the same start (vntol and
abstol alone gave −11.9 ps). At ff about 6 ps of the static error and the spur that it sets were therefore the
solver's, not the circuit's (study branch pdcp-symmetry, 22 December 2026).

## Fix
The loop settles at the default tolerance for 65 cycles, and the last 35 settling cycles, the hold window and the
100 ps step run at reltol 1e-4. The deck pauses its transient with `stop when time > ...`, sets
`option reltol=1e-4`, deletes the stop and resumes. Two ngspice behaviours decide how (tests/test_ngspice_pause.py
checks both on a short deck).

- A transient started by a `tran` command runs on its own copy of the options and ignores the change on resume. One
  started by `run` from the deck's `.tran` line takes it.
- `ngspice -b -r` with a control section runs the whole transient again after the control section ends, now at the
  new tolerance, so the deck writes its own raw file with `write`.

The floating band plates start at their periodic level, as in the delay-line bench, and the settling was lengthened
(failure note "Loop bench: the ss hold window was read before the loop had settled"). At ff the error read −10.5 ps
over cycles 56 to 64 at the default tolerance and settled to −5.4 ps after the switch. The table below compares the
loop bench's figures before (CI run of commit 322417c) and after (`signoff sim` of the loop bench on commit 370cd1b,
schematic, main's comparator, 22 December 2026).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| static_error_ps | 4.86 | 3.56 | 7.33 | 5.56 | 11.78 | 5.36 |
| static_error_pins_ps, magnitude | 2.4 | 1.03 | 5.7 | 3.76 | 9.6 | 2.99 |
| spur_dbc | −51.8 | −55.9 | −53.0 | −56.2 | −41.7 | −51.3 |
| settle_cycles | 25.3 | 24.9 | 35.2 | 37.2 | 24.7 | 27.6 |
| step_mismatch_pct | 12.2 | 10.9 | 11.3 | 5.1 | 4.6 | 6.4 |

The closed loop now runs 182 cycles, 117 of them at the finer tolerance, against 137 at the default before. The bench
took 17.7, 15.9 and 22.7 CPU-minutes at tt, ss and ff on a machine loaded with 5 to 9 runs, and the bench of main
took 13.5 CPU-minutes at ff in the same hour (11.777 ps, −41.7 dBc, as in the CI run).

A cheaper split was tried at ff: 100 cycles at the default and only the hold window and the step at 1e-4. The loop
was still moving when the window was read (−9.26 ps over its first 16 cycles, −6.43 ps over the last 16), so it
printed 6.43 ps and −47.1 dBc against 5.36 ps and −51.3 dBc, for 21.7 CPU-minutes against 22.7. It was dropped. Most
of the cost lies in the 117 finer cycles, and shortening them moved the figures that the rows read.
