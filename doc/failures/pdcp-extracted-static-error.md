# pdcp layout: wiring on the switch inputs shifted the extracted static error

## Cause
The extracted pdcp read a static error of 12.8 ps (code 0) and 16.3 ps (code 3) at the mid-window points at tt, where
the schematic reads -2.2 and -2.5 ps. The pump's switch quad sat in the middle of the pump, so the four switch inputs
(upml, upil, dnmh, dnih) rose on m4 over every mirror row to the front end. Each carried about 30 fF, a third of it
coupling to its complement (upml to upil 9.2 fF) and to the other path (upil to dnih 5.6 fF).

Equal wiring on the two paths does not give equal delays here. The UP switch turns on through the pass gate and an
nfet pull-down of upml, the DN switch through the inverter and a pfet pull-up of dnmh, so the two latches slow down by
different amounts under the same load. The schematic balances them for device loads only.

The extracted capacitances were split into classes and put back one class at a time in a scratch copy of the bench
(tt, code 0, mid-window, one ngspice thread a run). The following table gives the shift of each class from the
extracted devices without wiring, which read -3.5 ps.

| Capacitances kept                                | Error (ps) | Shift (ps) |
|--------------------------------------------------|-----------:|-----------:|
| none                                             |       -3.5 |          - |
| switch inputs, among themselves and to supplies  |       15.4 |      +18.9 |
| switch inputs to front-end nets                  |        5.3 |       +8.8 |
| switch inputs to pump nets                       |        0.3 |       +3.8 |
| front end internal                               |      -16.4 |      -12.9 |
| front end, up dn upb dnb upd dnd only            |      -14.0 |      -10.5 |
| pump internal                                    |       -3.2 |       +0.3 |
| all                                              |       12.8 |      +16.3 |

The extracted device geometry (shared and dummy diffusions) moves the error by about 1 ps. Wiring inside the pump
does not matter at mid-window, but it does at 0.8 vdd in code 3, where halving the wiring of ns alone moved that point
from -19.8 to -13.7 ps.

## Fix
The switch rows are now the top rows of the pump, directly under the front end (the pump's own branch made the same
move at the same time, and the merge keeps its version with its vctrl riser spacing). The switch inputs came down to
about 19 fF each. The cascodes MP44 and MN44 were then moved beside their switches, which cut ps from 23 to 11 fF and
ns from 30 to 10 fF, while pm and nm, which stay nearly still, took the longer routes. DRC (Magic and KLayout) stays
clean and LVS matched, with the area at 17980 um2 (75.0 x 239.7 um) on the merge 08d270b.

The mid-window points now come within 1 ps of the schematic at tt. Note that the switch inputs still carry about
19 fF each, so the match rests partly on their shift cancelling that of the front end's up and dn nets, which was not
split again after the fix. The window-edge points are still off, most at 0.8 vdd.

## Runs
Every figure below comes from the bench of the static error on the extracted pdcp (`signoff sim signoff/pdcp.toml
pdcp --samples 0`), with the other cells from their schematics. The following table gives the four points (code 0
and code 3 at 0.5 vdd, code 1 at 0.2 vdd and code 3 at 0.8 vdd) in ps.

| Layout                                      | Corner | Code 0 | Code 3 |  Low  |  High |
|---------------------------------------------|--------|-------:|-------:|------:|------:|
| schematic                                   | tt     |  -2.21 |  -2.51 | -2.24 | -2.70 |
| schematic                                   | ss     |  -1.24 |  -1.83 | -1.94 | -4.85 |
| schematic                                   | ff     |  -4.42 |  -5.05 | -2.65 | -1.83 |
| 13194a7, switches mid-pump                  | tt     |  12.81 |  16.31 | 25.35 | -4.36 |
| 5632f99, switch rows on top                 | tt     |  -2.10 |  -3.22 |  6.73 | -19.77 |
| 5632f99, switch rows on top                 | ss     |  -0.63 |  -4.28 |  9.14 | -23.13 |
| 5632f99, switch rows on top                 | ff     |  -5.82 |  -5.29 |  3.40 | -16.41 |
| 253d97c, cascodes beside the switches       | tt     |  -2.20 |  -4.90 |  2.29 | -13.39 |
| 253d97c, cascodes beside the switches       | ss     |   0.71 |  -3.62 |  7.22 | -15.87 |
| 253d97c, cascodes beside the switches       | ff     |  -7.27 |  -8.57 | -3.05 | -12.03 |
| 08d270b, merge with the pump's own branch   | tt     |  -1.73 |  -3.39 |  1.45 | -11.44 |
| 08d270b, merge with the pump's own branch   | ss     |   0.61 |  -2.10 |  4.65 | -14.24 |

The ff corner was not run on 08d270b. Mismatch samples were not run on any of these layouts.
