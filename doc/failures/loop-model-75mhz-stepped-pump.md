# Loop model: the 100 ps step at 75 MHz settled 47 % slower than on transistors with the stepped pump

## Cause
The loop bench at 75 MHz (`make loop75`, tt, schematic, commit d43557f with the pump mirror stepped by band code,
21 December 2026) locks in band 2 at 0.736 V. The transistor loop settled the 100 ps step in 14.7 cycles and the
model in 21.6, so step_mismatch_pct read 46.7 %. The same bench on the unstepped pump (commit d915f32) gave 9.3 and
11.1 cycles (19.0 %).

Two terms make up the difference.

- The in-lock error of the transistor loop is −18.4 ps before the step (vctrl 0.736 V) and −9.2 ps after it
  (0.726 V). The settling count is taken against the error before the step, so the transistor response enters its
  10 % band about 9 ps early. Against its own final level it settles in 18.2 cycles, 18 % from the model. The model
  does not carry this error, because its pump run at the lock vctrl balances at +0.7 ps (−4.9 ps on the unstepped
  pump, whose loop moved from −10.8 to −8.5 ps).
- Towards its final level the transistor error falls by 10.6 % a cycle and the model's by 9.7 %. The model's pump
  current at code 2 is 25.0 µA, 0.565 of the unstepped run's 44.3 µA. The model gives 14.5 cycles with its pump
  charge scaled by 1.4 and 17.5 cycles with a scale of 1.2.

The bias path's pole-zero pair is not the cause. Both runs share the same line-step run (pole 10.0 MHz, no zero),
and the model without the bias lag settles in 23.3 cycles, slower still. The pump's own pole-zero pair at code 2
(19.8 and 47.2 MHz, against 7.4 and 9.8 MHz unstepped) moves the model by 0.3 cycles when the unstepped pair is put
in its place.

## Fix
Not made. The model needs the in-lock error at the lock band's code as a function of vctrl, which the pump run does
not show, and about 20 % more pump charge at code 2 than the held step gives. Note also that the static error at
75 MHz grew from 10.8 to 18.4 ps with the stepped pump, against the 20 ps limit of static_error.
