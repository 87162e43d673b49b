# pdcp bench: the second skew pass measured a disturbed edge

## Cause
The one-transient bench measured the skew between the t0 and t8 paths at tap 3, moved every later feedback edge, and
measured it again at tap 4 to remove what was left. The edge at tap 4 was the first one moved, so the feedback pulse
before it was shortened by the whole skew (1.8 to 1.9 ns in code 3). The two starved stages of the t8 path then had
not finished their previous swing, and the path delay at that one edge changed by 316 ps (ss, code 3, 0.5 vdd) and
560 ps (ff, code 3, 0.2 vdd). The held offsets came out 200 to 350 ps from zero, both on the same side, and the
interpolation became an extrapolation that read +31.6 and +163.3 ps (signoff sim at ss and ff on commit 594a8a9).

## Fix
The second pass measures tap 5, which follows a steady edge. At ss, code 3 and 0.5 vdd the held offsets then sat at
−42.8 and +36.7 ps and the error read −3.0 ps (ngspice with the ss header on the deck of commit bb1fb52). A point whose
zero-charge offset falls outside its two held offsets now prints no figure, so its row fails instead of passing on an
extrapolation.
