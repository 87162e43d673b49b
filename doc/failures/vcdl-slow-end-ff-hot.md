# vcdl: band 3 does not reach 300 MHz at ff, 105 °C

## Cause
The crossings run of 21 December 2026 (commit 7886ffa, schematic) gave fout_low = 314.4 MHz against at most 300 MHz at
ff_hot, which is ff at 1.71 V and 105 °C with low passives. Band 3's longest delay, at the bottom of the window
(0.3·vdd + 50 mV, which is 0.563 V), is 12.72 ns, and 300 MHz needs 13.33 ns. The same bench reads 13.73 ns
(291.4 MHz) at ff, 1.89 V, −40 °C.

At that vctrl the bias gives the stages nearly the same current at both corners (45.4 µA into the vbn diode at ff_hot,
46.6 µA at ff, from the DC solution of the rbias deck), because the floor leg grows from 18.5 µA to 21.4 µA as the lvt
diode's threshold falls with temperature and makes up for the lower vctrl. The starved node swings about 10 % less at
1.71 V, so the delay falls in proportion (13.73 ns × 46.6/45.4 × 1.71/1.89 = 12.75 ns). At 1.89 V and 105 °C both the
floor leg (24.6 µA) and the swing rise, and the bench gives 315.3 MHz.

## Fix
Proposed: a floor current that does not rise with temperature, for example a fixed fraction of vdd across a resistor
of the same kind as R in place of the lvt diode's headroom. Held at its ff, −40 °C value of 18.5 µA, the floor would
give about 42.5 µA and, by the same scaling, 13.6 ns (295 MHz) at this crossing. The floor is a larger share of the
current at the bottom of the window than at the top, so every band widens and the overlaps grow. Larger band
capacitors alone would not do, because they move bands 1 to 3 down and the overlap of bands 0 and 1 (16.1 % here)
would close.
