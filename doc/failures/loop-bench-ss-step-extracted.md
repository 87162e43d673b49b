# Loop bench: the ss step was not settled after 50 cycles on the extracted comparator

## Cause
With pdcp's layout key in signoff/dll.toml the closed loop runs the extracted comparator. At ss its gain at the lock
point falls to 0.045 (0.051 on the schematic), and a first-order loop at that gain needs about 48 cycles to bring a
step from 90 % to 10 %, about 50 from the step itself. The bench ran 50 cycles after the 100 ps step, so its measure of
the settling stopped with "error never falls to 1e-11 (last 1.07e-11 after 48 cycles)" and the loop rows at ss printed
no figure (`signoff sim signoff/dll.toml loop --corner ss`, commit 5fd3053, 22 December 2026). The closed loop itself
had locked and held.

## Fix
The loop now runs 64 cycles after the step. The same run on commit e45f918 settled the step in 44.09 cycles against
the model's 44.09, with the rows at ss met (static error 0.73 ps, spur −48.4 dBc, duty 53.8 %, 4.31 mW). The 14 more
cycles cost about 8 % of the closed loop.
