# Loop model: the pump's rest was read while its memory still rang, at code 2 and 75 MHz

## Cause
`make loop75` on the extraction of the drawn pdcp (tt, commit dc00924, 23 December 2026, run folder build/loop75)
locks in band 2 at 0.7038 V and settles the 100 ps step in 19.89 cycles on transistors against 23.05 in the model
built from its own block runs, so step_mismatch_pct reads 15.9 %. At 150 MHz the same cells give 24.86 against 22.65
cycles (8.9 %, a stored loop bench run of main's tree whose figures are those of the CI run of 39619cc). The model's
line and period sensitivity agree with longer open-line runs: after a vctrl step across the loop's move the delay
settles within three launches and then drifts by 0.025 ps a launch, and after a 100 ps period step it falls by 2.3 ps
within three launches, so no slow line term is missing.

The pump is the difference. Taken against the loop's own cycles, the transistor pump delivers close to zero charge at
its rest (−0.007 fC an event over the 30 cycles before the step) and about 0.030 fC/ps during the step. The model's
pump table delivers −0.23 fC at the same error, so it rests at D − T = 7.73 ps, where the loop rests at −1.72 ps at
its taps, and the model's loop runs on the weaker side of a table that is not linear about zero (0.023 fC/ps below
zero error and 0.032 fC/ps above it).

A long run of the pump deck at code 2, 0.7063 V and 75 MHz (held steps of −100 and +100 ps, each followed by 40 events
at zero offset, `benches/dev/pump_memory.py`) shows why. The pump's memory is not first order. Under a held error the
charge grows from 2.51 to 3.00 fC by the fifth event and falls back to 2.72 fC by the tenth, and after the step the
charge at zero offset rings (+0.17 fC at the fourth event, −0.14 fC at the ninth) for about ten events before it
settles near −0.02 fC. The bench's rest events follow the table's +200 ps pair and read +0.97, +0.60, +0.07, −0.28,
−0.44 and −0.34 fC, so the doublet fit puts the rest at −0.18 fC. The warm-up events, which no large event precedes,
read −0.034 and −0.043 fC.

## Fix
The table keeps its slope, which the held step's fit sets as before, and its charge at zero error is moved to the mean
of the warm-up events after the first. Icp and K are therefore unchanged at every code and vctrl, and only the point
where the pump balances moves. The pump deck is unchanged, so the bench costs no more. Replayed on the stored block
runs of the two loop runs, the model settles the step in 21.61 cycles at 75 MHz (8.7 %) and 22.60 at 150 MHz
(9.1 %). Its static error moves from 7.73 to 1.67 ps at 75 MHz and from −0.49 to −0.05 ps at 150 MHz. The loop reads
−1.72 and −2.40 ps at its taps and 2.27 and 0.16 ps at its comparator pins (pending loop_tap_edge_skew).

The attempts below were replayed on the same stored runs, with new pump runs where the table names them.

| Attempt | 75 MHz, cycles | 75 MHz agreement | 150 MHz, cycles | 150 MHz agreement | Kept |
|---|---|---|---|---|---|
| Bench as it was | 23.05 | 15.9 % | 22.65 | 8.9 % | no |
| Measured 30-event memory kernel in place of the doublet | 23.10 | 16.2 % | not run | | no |
| Whole pump run fitted with one doublet, table from the fit | 18.85 | 5.2 % | 20.52 | 17.5 % | no |
| Whole pump run fitted with a memory of 1 to 8 events | 16.41 to 22.69 | 0.7 to 17.5 % | 19.87 to 24.07 | 3.2 to 20.1 % | no |
| Rest and held step ahead of the table (new pump runs, 40 events) | 17.88 | 10.1 % | 22.11 | 11.1 % | no |
| Warm-up rest in the held step's scale | 20.36 | 2.4 % | 22.75 | 8.5 % | no |
| Warm-up rest as the table's charge at zero error, slope kept | 21.61 | 8.7 % | 22.60 | 9.1 % | yes |

The memory kernel changed the settling by 0.05 cycles, so the ringing itself does not slow the model. The whole-run
fits moved with the length of the memory, and the reordered run moved the model past the transistors at 75 MHz, so
neither was kept. Taking the warm-up rest into the held step's scale mixed it with the fit's sustained charge, and on
the model bench's pump runs at tt it moved Icp by −30 % at code 3 and 0.2 vdd and by up to 6 % elsewhere, so only
the balance was moved. The ringing still biases the table's ±40 ps points, whose pairs follow other offsets, and the
fit's sustained charge (pending pump_memory).

## Status
Not in the product. This fix was held by commit f999204 (branch extracted-comparator, with the resized front end, the
wider up cascode and the model change together). Its clean-clone CI run was stopped 48 minutes into its sign-off,
because at the pace of that run it could not end within the session, and its model bench had raised the pump's
charge gain by about 65 % at tt, which put loop_gain_max at ff at risk before the run reached it (failure note "pdcp:
the repaired comparator's CI run was stopped, and its pump gain rose"). The schematic, layout and benches of the
product are those of the previous release.
