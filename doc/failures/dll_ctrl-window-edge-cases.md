# dll_ctrl: window-edge cases lost their lock points

## Cause
The two window-edge cases scaled the tt line by fixed factors, 1.25 and 0.8, chosen on the first parameters, which
had no vwin hysteresis. After the parameters were refreshed from an earlier delay line (commit 247872f), ×1.25 put
the band-0 lock point at 150 MHz at 1.249 V. That is under the level at which vc_hi sets (1.262 V) but over the level
at which it clears (1.241 V), so vctrl coming down from the preset never cleared vc_hi and the search ended in
too_fast. ×0.8 put band 2 at 80 MHz at 0.570 V, where that line's flat top slowed the approach. The first clean cycle
came 296 cycles after en, and lock could not be declared within the 320-cycle trial.

On the parameters of the present circuits (model bench at tt, commit 2e499e9, schematic), the same factors put band 0
168 mV under the level at which vc_hi clears and band 2 0.1 mV under vc_lo, so the search went on to band 3 at
0.745 V. Both cases then passed without testing an edge. Placed correctly, 12 mV over vc_lo, band 2 at 80 MHz has its
first clean cycle 305 cycles after en and is locked 339 cycles after en, so the trial was still too short.

## Fix
The cases compute the line factor from the parameters. The top case places band 0 25 mV under the level at which
vc_hi clears, and the bottom case places band 2 12 mV over the level at which vc_lo sets. Each checks that the lock
comes in that band. The trial lasts 400 cycles. The slowest lock at K = 0.03 found over the tt, ss and ff parameters
for references of 75 to 150 MHz is declared 357 cycles after en, and the slowest search at 75 MHz and K = 0.03 with
the line scaled by 0.8 to 1.25 takes 10.9 µs. The lock time at the nominal gain is unchanged (1.907 µs at tt, 1.667
at ss, 2.053 at ff).
