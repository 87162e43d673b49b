# pdcp bench: vctrl wandered after the band bits switched in the same run

## Cause
A first version of the one-transient bench ran code 0 at 150 MHz and then code 3 at 75 MHz in one transient, with
b0, b1 and the period stepping while en was low and 5.5 periods of settling before the pump was enabled again. With
the pump disabled, vctrl still moved by up to 1.3 mV over the next ten periods after the switch, and during the held
offsets it kept drifting by a few tenths of a millivolt an event. At code 3 a held offset of 40 ps moves vctrl by
only about 0.35 mV an event, so both held offsets charged vctrl upwards and the code 3 error read −49.7 ps. This was
ngspice on the schematic at tt on 21 December 2026, on the cells of commit 259174b with a development deck that was
not committed.

## Fix
Each code runs in its own transient from the initial condition. The same point run alone read −1.08 ps, with every
hold event within 0.02 mV of its neighbours, and the former two-run method at code 3 read −0.44 ps on the same cells.
The switching transient of the pump mirror units with en low is left to the pump's own step bench.
