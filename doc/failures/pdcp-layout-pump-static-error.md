# pdcp pump layout: long switch-gate lines and a vctrl riser beside pbig moved the static error

## Cause
The first narrow pump cell had its switch rows in the middle of the cell, so the four switch-gate lines (upml, upil,
dnmh, dnih) rose about 100 um on m4, 1.93 um apart, to reach the front end. Each pair of neighbours coupled by
5.2 fF, and dnih-upil joins an UP line to a DN line. The vctrl riser also ran next to the pbig riser over most of the
cell (15.5 fF), so every step of vctrl reached the gates of the UP mirror. With the schematic front end and the
extracted pump, the static error moved by up to 46 ps against the schematic.

The comparison below uses a schematic with every multi-finger device split into its fingers. ngspice picks a model
bin from a device's total width, so the plain schematic and the extracted netlist sit in different bins, and the
plain schematic stops at tt without mismatch on XMN80's model check (nshort_model.21, Dsub negative).

## Fix
The switch rows are now the top rows of the pump, right under the front end, so the gate lines are about 15 um long
and couple by 1.1 fF. The vctrl riser keeps other signal risers 2.4 um away (pbig-vctrl 1.9 fF). The table gives the
bench's static error measures in ps, from the pdcp bench's tt deck without mismatch (MC_MM_SWITCH = 0), run by
ngspice with the schematic front end and the pump extracted by Magic (capacitance only).

| Measure | Split schematic | Pump of commit 2d75fe7 | Pump of commit 172330e |
|---|---|---|---|
| static_error_code0_ps | −3.0 | 24.0 | 3.2 |
| static_error_code3_ps | −3.2 | 29.2 | 3.6 |
| static_error_low_ps | −2.8 | 43.1 | 10.1 |
| static_error_high_ps | −3.1 | −1.2 | −5.6 |

The remaining shift of up to 13 ps was not traced further. Runs with mismatch were not repeated on the new pump.
