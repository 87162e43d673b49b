# Loop model: the 100 ps step settled 38 % slower than on transistors at ss

## Cause
The model took the pump current from one pump run at 0.5 vdd, in which every phase offset lasted two events, and used
it at every vctrl. Three parts of the loop were missing from it.

- The pump's bias follows the stage current, so the pump current falls towards the bottom of the window and rises
  towards the top (34.9, 69.7 and 85.2 uA at 0.2, 0.5 and 0.8 vdd at tt).
- Part of each pump event's charge reaches vctrl over the next events. Under a held 100 ps error the charge of an
  event grows by 5 to 20 % over the first few events at mid-window, and by up to 60 % over twelve events at 0.2 vdd,
  which a table of two events an offset does not show.
- The line answers a vctrl step about one launch late. The launch that starts just after the step shows 5 to 25 % of
  it and the next one 65 % or more.

With the model bench's parameters the 100 ps step settled in 25.2, 45.7 and 18.7 cycles at tt, ss and ff, against
23.3, 33.2 and 19.6 in the transistor loop.

## Fix
The pump run now holds a 100 ps error for twelve events after its table. A pole-zero pair fitted to those events
gives the pump's memory and the steady charge, to which the table is scaled about zero error. The model bench runs it
at 0.2, 0.5 and 0.8 vdd and the model interpolates the pump in vctrl. An open-line run steps vctrl across the loop's
move at the lock point and then the reference period, which gives the bias path's pole-zero pair and dD/dT. The loop
bench builds the model from its own line, pump and line-step runs at the lock point and prints the difference of the
two settling times as step_mismatch_pct.
