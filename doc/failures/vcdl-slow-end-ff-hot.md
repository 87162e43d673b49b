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

The cells of commit e3a4855 gave 311.6 MHz there, and the band overlap fell to 7.6 % (crossings document, section 6).
Every band is narrower at ff_hot than at ff, and bands 0 and 1 (723.6 to 1012.0 and 519.0 to 740.4 MHz) overlapped
by only 16.8 MHz. The band capacitors, not the bias, set where the bands fall against each other, so the fix was made
there.

## Fix
Each stage, and the stage copy in inbuf, has a band-3 capacitor CB3 (cap_mim_m3_1, 4.1 µm square, about 35 fF)
whose bottom plate reaches vss through two series NMOS switches, gated by b1 on the plate side and by b0 below.
Bands 0 to 2 see only its floating plate. The band steps were then set again so that each band overlaps its
neighbour at ff_hot:

| Device | Before | After | Reason |
|---|---|---|---|
| CB3, MS3A, MS3B | none | 4.1 µm, two W 1 L 0.15 switches | band 3 alone slower |
| CB0 | 5.02 µm (53 fF) | 4.83 µm (49 fF) | band 1 reaches above band 0's slow end |
| CB1A, CB1B | 5.48 µm (63 fF) | 5.30 µm (59 fF) | band 2 reaches above band 1's slow end |
| CF | 6.15 µm | 6.12 µm | band 0 keeps its delay beside the new floating plate |

The switch order and width matter. A first trial with W 4 switches and the b0 switch on the plate side loaded the ramp
with the floating plate's junctions, so band 0 ran 2 % slow and band 1 slower still at ff_hot. With W 1 switches and
b1 on the plate side, band 0 at ff_hot reads 723.6 to 1012.2 MHz against 723.6 to 1012.0 before.

The delay-line bench was run on the cells of commit d3ffaaa with `signoff sim` on the schematic (21 December 2026).
The point of the new rows is ff at 105 °C and 1.71 V, which has the settings of ff_hot. The table gives the rows
there and at ff, next to the cells of commit e3a4855 (crossings document, section 6).

| Row | Limit | ff_hot before | ff_hot after | ff before | ff after |
|---|---|---|---|---|---|
| fout_low, fout_low_ff_hot | ≤ 300 MHz | 311.6 | 290.6 | 286.6 | 266.9 |
| fout_high | ≥ 600 MHz | 1012.0 | 1012.2 | 1062.1 | 1062.4 |
| band_overlap, band_overlap_ff_hot | ≥ 10 % | 7.6 | 13.2 | 32.7 | 35.3 |
| line_pattern_spur | ≤ −35 dBc | −40.6 | −40.3 | −48.3 | −46.5 |
| line_points_settled | 0 | 0 | 0 | 0 | 0 |

At ff_hot the bands now cover 723.6 to 1012.2, 530.4 to 755.7, 382.5 to 552.8 and 290.6 to 424.1 MHz. Bands 1 and 2
overlap least (13.2 %), and bands 0 and 1 overlap by 14.2 %. The other corners and crossings are in the crossings
document, section 7.

Other benches that load the changed cells were run at tt on the same commit (`signoff sim`, schematic). The combiner
bench's 30 mismatch samples gave a worst spur of −35.86 dBc (sample 10), against −35.12 dBc on the earlier cells, and
four output cycles a period at 25 and 75 % duty, which it also gave at ss and ff. Without mismatch its spur is
−45.6, −47.2 and −49.5 dBc at tt, ss and ff. The comparator bench gave a static error of −0.5 ps, 9.5 ps at
0.2 vdd and −4.4 ps at 0.8 vdd, and the bias step bench a settling of 66.3 ns, as before (that row stays missed).

A floor current that does not rise with temperature, the other candidate, was not tried, because it would also move
the pump's bias and the loop gain.
