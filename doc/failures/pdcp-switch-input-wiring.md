# pdcp: the window ends still move apart under the switch-input wiring

## Cause
On the extraction the static error at 0.2 vdd (code 1) sits 13 to 20 ps above the one at 0.8 vdd (code 3), where the
schematic keeps the two within 0.5 to 10 ps. Every sizing of the front end tried here kept that spread. The switch
inputs (upml, upil, dnmh, dnih) carry 19 to 22 fF of wiring each, about 5 fF of it between the two outputs of the same
latch, which switch in opposite directions. The switches turn on and off where their gates cross a threshold that
follows vctrl, so slow gate edges lengthen one path's conduction at one end of the window and the other path's at the
other end.

The following attempts aimed at the spread. Figures are static errors in ps at tt on the extraction, from signoff's tt
deck of the comparator bench with the pdcp netlist replaced (as in pdcp-extracted-overlap.md).

| Attempt | Change | Code 0 | Code 2 | Low | High | Low − high |
|---|---|---:|---:|---:|---:|---:|
| a5 | turn-on devices doubled, DN phase split 8/4 | −9.63 | −2.18 | 1.10 | −23.23 | 24.3 |
| a7 | a5, front-end track pitches 0.8/0.52/0.8 to 1.2/0.72/1.2 µm and gap pitch 1.0 to 1.5 µm | −15.04 | −6.49 | −2.72 | −30.29 | 27.6 |
| a8 | driver section 1.5 times wider, stacks 12 µm pfet and 6 µm nfet | - | - | - | - | - |
| a11 | a10 (UP phase split 5/2.5), a twin for each device of the turn-off stacks (MP26a to MP29a, MN26b to MN29b) | 15.77 | 24.23 | 25.18 | 5.67 | 19.5 |

The wider pitches (a7) left the switch-input capacitance within 0.5 fF (upml to upil stays at 5.15 fF, which lies
outside the front end) and moved every point by about −5 ps. The 12 µm pfets of a8 break LU.3 (pdiff more than 15 µm
from the n tap), and folding them into two fingers left the second finger's gate unconnected in the front end's
generator, so a8 was not simulated. The twins of a11 doubled the turn-off drive but also the latches' own load, and
the spread stayed at 19.5 ps (6.3 ps on the schematic).

## Fix
Not fixed. Commit ec26777 reads −11.18 ps at 0.8 vdd at tt and −19.18 ps at ss on the extraction. At tt its
schematic reads −12.21 ps there, but only because the phase splits were balanced on the extraction, and its schematic
reads −6.32 ps at 0.2 vdd against +8.87 ps drawn. The other points stay within ±10 ps at every corner. Making the spread independent of the wiring needs either identical UP and DN
drivers or switch-input routes that the front end and the pump share, which is a larger change to both layout
generators.

## Switch sizes
After the resized front end was merged with the wider up cascode (MP44 and MP45 at W 64), the switch sizes were
tried against the same spread. Each row is one run of the comparator bench at tt on the extraction, with the widths
changed in the schematic and the layout drawn again from it. The NMOS widths apply to MN30 to MN33 together and the
PMOS widths to MP30 to MP33.

| Attempt | Change | Code 0 | Code 2 | Low | High | Low − high |
|---|---|---:|---:|---:|---:|---:|
| merged | NMOS 3 µm, PMOS 6 µm | 3.11 | 9.39 | 10.31 | −12.51 | 22.8 |
| s1 | NMOS 4.5 µm | 5.74 | 14.78 | 18.19 | −12.41 | 30.6 |
| s2 | PMOS 4 µm | 1.99 | 7.82 | 9.45 | −15.59 | 25.0 |
| s3 | NMOS 2 µm | 1.23 | 5.74 | 5.80 | −12.84 | 18.6 |
| s4 | NMOS 1.5 µm, PMOS 8 µm | 1.19 | 5.54 | 5.61 | −13.50 | 19.1 |
| s5 | NMOS 2 µm, PMOS 8 µm | 2.27 | 7.63 | 7.42 | −13.09 | 20.5 |
| s6 | NMOS 1.5 µm | 0.14 | 3.60 | 3.80 | −13.07 | 16.9 |
| s7 | s6 with the replica switch MN43 at 1.5 µm | 0.15 | 3.65 | 3.82 | −13.06 | 16.9 |

The NMOS switch width moves the 0.2 vdd point, where the NMOS switches carry the most overdrive, and leaves the
0.8 vdd point where it is. At ss, s7 read −4.86, −0.97, 0.91 and −22.11 ps. Under the fixed-seed samples the smaller
switches spread wider: over the first nine samples of s7 (the run was stopped there) σ was 9.1, 11.1 and 10.7 ps at
code 0, code 2 and 0.2 vdd, and 14.1 ps at 0.8 vdd over seven, against 6.2, 8.8, 9.3 and 8.2 ps for the resized
front end alone. The same seeds moved by up to 19 ps between the two, so the 1.5 µm switches add their own mismatch.
The switches stay at 3 µm and 6 µm.

## Status
Not in the product. This fix was held by commit f999204 (branch extracted-comparator, with the resized front end, the
wider up cascode and the model change together). Its clean-clone CI run was stopped 48 minutes into its sign-off,
because at the pace of that run it could not end within the session, and its model bench had raised the pump's
charge gain by about 65 % at tt, which put loop_gain_max at ff at risk before the run reached it (failure note "pdcp:
the repaired comparator's CI run was stopped, and its pump gain rose"). The schematic, layout and benches of the
product are those of the previous release.
