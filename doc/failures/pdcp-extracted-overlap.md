# pdcp: the reset loop sized alone left the switch drivers behind the shorter overlap

## Cause
On the extraction of commit dc00924 the UP and DN pulses at zero error were 432.1 and 435.0 ps wide at tt, against
233.7 and 235.1 ps on the schematic. Every stage of the reset loop (udb, rst, x, y and the pulse nets up and dn) drove
10 to 20 fF of wiring with 1.5 µm and 2 µm devices, so each stage took 1.6 to 2 times its schematic delay.

The first attempt widened the reset loop alone (MN3a and MN3b to 4 µm, MP4a and MP4b to 6 µm, MN10a and MN10b to 4 µm,
the reset nand MP11, MP12 and MN11 to MN14 to 4 µm, MP15 to 6 µm). The overlap came down to 215 and 220 ps, but the
static error moved to +24.6 ps at code 0 and +43.3 ps at code 2. On the extraction the switch drivers took 183 ps (UP)
and 145 ps (DN) from the pulse edge to the 50 % point of the switch gate, so the UP switch no longer opened for its
share of the shorter pulse.

## Fix
The overlap latches' turn-on devices were doubled (MN22a to MN25a to 4 µm, MP22b to MP25b to 8 µm), which brought the
turn-on delays to about 150 and 138 ps. The phase-split stages then set the balance between UP and DN charge: both at
8/4 moved every point by +15 to +25 ps, the DN stage alone by −10 ps. The UP stage (MP20a, MN20a, MP21a, MN21a) is
5.5/2.75 µm and the DN stage 8/4 µm. The turn-off stacks (MP22a to MP25a, MN22b to MN25b) stay at the row heights of
the front end (8 µm pfet, 4 µm nfet).

The overlap is now 235.4 and 222.3 ps at tt on the extraction of commit ec26777. With vctrl held at 0.5 vdd, code 0
and 150 MHz (benches/dev/pdcp_overlap.sp, tt, same extraction), the charge an event runs linearly through zero, so the
shorter overlap leaves no dead zone. The following table gives the charge into vctrl an event against the delay of
the feedback clock at its source, with the slope of each step.

| Error (ps) | −20 | −10 | −5 | −2 | 0 | 2 | 5 | 10 | 20 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| Charge (fC) | 1.847 | 0.935 | 0.411 | 0.163 | −0.056 | −0.207 | −0.504 | −0.981 | −1.921 |
| Slope to the next (fC/ps) | 0.091 | 0.105 | 0.083 | 0.110 | 0.076 | 0.099 | 0.095 | 0.094 | |

Positive charge lowers vctrl. The steps near zero lie within 20 % of the mean slope (0.094 fC/ps), so the
comparator keeps its gain through zero.

## Runs
Every attempt was drawn, extracted (`signoff run signoff/pdcp.toml --only drc,lvs,pex`, clean and matched) and run in
signoff's tt deck of the comparator bench with its pdcp netlist replaced, one ngspice thread a run. Sizes are in µm and
each attempt starts from the one named. The following table gives the pulse widths at zero error (code 0) and the four
static errors in ps.

| Attempt | Change | UP/DN width | Code 0 | Code 2 | Low | High |
|---|---|---|---:|---:|---:|---:|
| dc00924 | none | 432.1/435.0 | −1.84 | −2.44 | 1.80 | −11.59 |
| a1 | reset loop as above | 215.4/220.2 | 24.57 | 43.35 | - | - |
| a2 | a1, turn-on devices doubled | 216.6/218.6 | 0.68 | 9.17 | 9.37 | −13.86 |
| a3 | a2, both phase splits 8/4 | 230.7/232.5 | 17.24 | 23.49 | 23.83 | 7.05 |
| a4 | a2, UP phase split 8/4 | 213.2/238.8 | 27.01 | 35.54 | 33.73 | 14.15 |
| a5 | a2, DN phase split 8/4 | 238.5/216.6 | −9.63 | −2.18 | 1.10 | −23.23 |
| a9 | a5, UP phase split 6/3 | 234.4/224.2 | 3.50 | 10.08 | 11.71 | −7.58 |
| a10 | a5, UP phase split 5/2.5 | 236.4/220.3 | −3.05 | 3.88 | 6.28 | −15.28 |
| ec26777 | a5, UP phase split 5.5/2.75 | 235.4/222.3 | 0.25 | 7.09 | 8.87 | −11.18 |

The row of ec26777 comes from `signoff sim signoff/dll.toml pdcp --corner tt`. The same deck on the schematic read
−4.87, −3.52, −2.99 and −9.74 ps for a2 and −7.03, −4.55, −3.47 and −8.33 ps for a9, and the schematic of ec26777
reads −10.44, −7.86, −6.32 and −12.21 ps with pulses of 152.9 and 137.2 ps (`--schematic`, tt). The phase splits were
balanced on the extraction, which the sign-off benches simulate, so the schematic now sits 6 to 10 ps lower.

The following table gives the extraction of ec26777 at the three corners (`signoff sim signoff/dll.toml pdcp`).

| Corner | UP/DN width | Code 0 | Code 2 | Low | High |
|---|---|---:|---:|---:|---:|
| tt | 235.4/222.3 | 0.25 | 7.09 | 8.87 | −11.18 |
| ss | 308.4/293.8 | −4.87 | 4.08 | 5.72 | −19.18 |
| ff | 168.3/156.7 | −0.29 | 1.84 | 8.56 | −7.59 |

## Status
Not in the product. This fix was held by commit f999204 (branch extracted-comparator, with the resized front end, the
wider up cascode and the model change together). Its clean-clone CI run was stopped 48 minutes into its sign-off,
because at the pace of that run it could not end within the session, and its model bench had raised the pump's
charge gain by about 65 % at tt, which put loop_gain_max at ff at risk before the run reached it (failure note "pdcp:
the repaired comparator's CI run was stopped, and its pump gain rose"). The schematic, layout and benches of the
product are those of the previous release.
