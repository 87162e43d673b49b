# Model bench: the pump runs could not be shortened

## Cause
The pump runs of the model bench hold about two thirds of its cost on the extracted comparator (about 21 of 31.5
CPU-minutes at tt). Every pump transient runs 40 reference cycles: 3 warm-up events, two events at each of the
seven table offsets, 6 rest events, 12 held events at −100 ps, 4 tail events and the calibration event. The time
step is held at 20 ps by ngspice's error control, so only fewer cycles or a cheaper step can cut the cost.

The pump keeps a slow state that the charge of a zero-offset event does not show. A table event therefore depends
on how long the pump ran before the table and on the offset before it, and the held step's fit depends on every
event that it reads. Code 3 at 0.2 vdd shows it most. Its second event at −100 ps reads −0.79 fC after the −200 ps
pair, and −1.66 fC as the second event of the held step after zero offset. Every cut below changed which events the
table or the fit reads, and moved the figures beyond their noise (Icp within 1 %, K within 1 to 2 %).

The table below lists the cuts, run on the extracted comparator at tt against the bench as it was (commit 5fd3053, 22
December 2026). The tail cuts were taken from the stored runs of that bench by leaving out the last tail events,
which is exact for every event before them. The other figures came from new pump runs, with the rest of the bench
replayed from its stored runs.

| Cut | Cycles a transient | Largest Icp move | k_min | k_max | Kept |
|---|---|---|---|---|---|
| Warm-up of 1 event | 38 | +4.1 % (code 3, 0.2 vdd) | −0.2 % | +1.0 % | no |
| Warm-up of 2 events | 39 | +3.1 % (code 3, 0.2 vdd) | not run | not run | no |
| Tail of 3 events | 39 | −5.9 % (code 3, 0.8 vdd) | −4.1 % | +1.2 % | no |
| Tail of 2 events | 38 | −6.2 % (code 2, 0.5 vdd) | −3.9 % | +2.9 % | no |
| Tail of 1 event | 37 | +9.8 % (code 0, 0.2 vdd) | +3.4 % | +5.1 % | no |

Fewer table offsets were not run. The table is not linear about zero error. Without its ±40 ps points the stored
tables give Icp 2 to 16 % lower (8 % for code 0 at 0.5 vdd), and leaving out any other pair changes the history of the
pair after it.

## Fix
The pump deck now uses the KLU solver, as the line and closed-loop decks do. New runs of all twelve transients read
every table, fit and capacitance as before to the printed digits, and a session of code 0 run beside one with the
default solver took 0.80 of its CPU time at tt, 0.88 at ss and 0.83 at ff, with the same tables. The model bench's
own line decks take KLU as well, for 0.70 to 0.74 of the CPU time of a line deck and of the kicked run. Every figure
that the bench printed at tt agreed with the bench before within 0.02 %, most of them to six digits.
