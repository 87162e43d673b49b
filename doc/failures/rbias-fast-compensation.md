# rbias: faster amplifier rang

## Cause
A four times larger tail current with a 0.4 pF Miller capacitor and a smaller output device raised the unity-gain frequency close to the pole at the resistor node. A 50 mV step of vctrl then rang for about 60 ns and the copied current peaked at six times its final step.

## Fix
The first design (2 µA tail, 0.48 pF Miller capacitor with 20 kOhm in series, 8/2 output devices) was kept. Its copied current still peaks at about twice its final step and settles in about 50 ns, which is recorded for the loop model.
