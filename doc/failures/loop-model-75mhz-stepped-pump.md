# Loop model: the 100 ps step at 75 MHz settled 53 % slower than on transistors with the stepped pump

## Cause
The loop bench at 75 MHz (`make loop75`, tt, schematic, commit 10bdb45 with the band-3 capacitor, 22 December
2026) locks in band 2 at 0.7066 V with an error of −18.6 ps at the taps and −16.1 ps at the comparator pins. The
transistor loop settled the 100 ps step in 14.6 cycles and the model in 22.3, so step_mismatch_pct read 52.6 %. On
commit d43557f, before the band-3 capacitor, the same bench gave 14.7 and 21.6 cycles.

The model's blocks agree with the loop's own cycles. Over the loop's move after the step (0.7066 to 0.6968 V) the
model's line gives 111.2 ps of delay against 110.4 ps on transistors. Driven by the transistor error sequence, the
model's pump delivers 14.84 fC over the first six events against 14.88 fC on the loop capacitor, and held steps of
±100 ps in a longer pump run give 0.030 and 0.033 fC/ps, against 0.029 to 0.030 fC/ps fitted to the loop's
events between −110 and −20 ps.

The difference lies in where the pump balances in the loop. After the step the transistor error stops at −8.2 ps,
10.4 ps above its in-lock value, and the count of cycles, which is taken against the error before the step, ends
early (17.5 cycles against the final level). Two more runs of the loop deck show that this is not a static function
of vctrl or of the period. Without a step the error holds −18.5 ± 0.5 ps for 100 cycles. After a step of −100 ps,
with vctrl rising by 8.5 mV, the error also stalls near −9 ps for about 15 cycles and then creeps back past −16 ps
by the end of the run. So after a run of large events of either sign the pump in the loop balances about 0.3 fC an
event away from its resting value for tens of cycles.

The pump run does not show this. Over 20 events at zero offset it balances at about −2 ps (+0.055 fC an event), and
after held steps of either sign its charge at zero offset returns to within about 0.1 fC of that level in 8 events.
The model, which takes the pump from this run, has one balance and cannot follow the loop's. Carrying the loop's two
balances as pump tables at 0.7066 and 0.6968 V (a check only, with figures of the closed loop) gives 18.4 cycles, so
a balance that moves with vctrl explains about half of the gap, and the rest comes from the balance moving in time
after the large events.

The runs were made on the schematic at tt with the loop bench's cells and decks, outside signoff: the loop deck
without the step and with a −100 ps step (about 1210 s of CPU each), and the pump deck at 0.7066 V and code 2 with 20
events at zero offset, 12 at ±100 ps and 50 at zero offset (310 s each).

## Fix
Not made. The model cannot take the pump's balance from the closed loop, and no block run measures it in the loop's
surroundings. A pump run that drives the comparator from the real input buffer and line, and holds zero offset for
at least 40 events after the held step, is needed to show whether the loop's balance and its slow move can be
measured at block level. An open-loop run of the core with the pump on a separate node was tried once, but vctrl and
the pump's output drifted 5 to 9 mV apart during it, so its balance could not be read. The static error at 75 MHz
is 18.6 ps against the 20 ps limit of static_error.

On the extraction of the drawn comparator (commit dc00924, tt, 23 December 2026) the loop at 75 MHz holds 1.72 ps
and settles the step in 19.89 cycles against 23.05 in the model (15.9 %). The model's pump then rested 9.4 ps away
from the loop, because its rest was read while the pump's charge still rang after the table's 200 ps pair (failure
note "Loop model: the pump's rest was read while its memory still rang, at code 2 and 75 MHz").
