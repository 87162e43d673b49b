# pdcp: the up mirror left saturation at the top of the tracking range

## Cause
At 0.8 vdd only 0.36 V (0.34 V at ss) lies between vctrl and vdd, and it is shared by MP41, its cascode MP44 and the
switch MP30. The cascode gate pcas already sits about 0.1 V above ground, so MP44 runs in triode there and acts as a
resistor. At code 0, tt, MP41 had 220 mV across it against a Vdsat of 260 mV, MP44 dropped 81 mV and MP30 59 mV.
Operating points with vctrl held and the pump idle (schematic of commit dc00924) put MP41 and MP42 out of saturation
by 40, 69 and 6 mV at code 0 and within +5, -26 and +40 mV at code 1 (tt, ss, ff). Code 1 locks at 0.8 vdd.

## Fix
MP44 and MP45 are W 64 L 0.5 in eight fingers (W 16 in two before), which cuts the cascode's drop at 0.8 vdd to about
20 mV. The least margin over MP41, MP42, MN41 and MN42 at every code that locks is now 55, 21 and 85 mV on the
schematic and 59, 30 and 80 mV on the extraction (tt, ss, ff). Code 0 at 0.8 vdd, which does not lock, still reads
-18 mV at ss on the schematic. With the pump idle, the pump currents move by at most +0.5 % at 0.2 and 0.5 vdd and by
+0.2 to +7.3 % at 0.8 vdd, where MP41 no longer limits them (+2.2, +3.7 and +1.1 % at code 1, tt, ss, ff).

The faster cascode costs static error at the top of the range, because ps and pm now share their charge with vctrl
through a smaller resistance. On the comparator bench, code 3 at 0.8 vdd moved from -2.7 to -7.4 ps at tt on the
schematic, and on the extraction from -11.6 to -18.6 ps at tt, from -14.1 to -22.0 ps at ss and from -9.4 to -15.5 ps
at ff. The other three points moved by at most 2.9 ps (code 2 at 0.39 vdd, ss, from 1.3 to 4.1 ps).

## Attempts
Each was run with the same operating points. The margin is the least over the four mirrors at ss, code 1, 0.8 vdd,
on the schematic, and the static error is that of code 3 at 0.8 vdd at tt.

| MP44 and MP45 | Margin (mV) | Static error, schematic (ps) | Static error, extraction (ps) | Kept |
|---|---|---|---|---|
| W 16 L 0.5 (before) | -26 | -2.7 | -11.6 | |
| W 64 L 0.5 | +21 | -7.4 | -18.6 | yes |
| W 96 L 0.5 | +27 | not run | not run | no, more area and capacitance for 6 mV |
| W 64 L 0.5, MP46 at L 8 | +24 | not run | not run | no, pcas was already near ground, and MP44 left saturation at mid-window |
| W 32 L 0.25 | +22 | -5.1 | not run | no, the kit draws the gate contacts of fingers shorter than 0.26 um on alternate sides, which the pump's layout script does not handle, and LVS found four split devices |
| W 32 L 0.26 | +21 | -5.0 | -18.1 | no, the extraction lost the schematic's gain, and the changed pump rows moved ps and ns (13.2 and 8.9 fF of wiring against 10.8 and 10.2) and with them the other three points by +3.5 to +5 ps |

## Status
Not in the product. This fix was held by commit f999204 (branch extracted-comparator, with the resized front end, the
wider up cascode and the model change together). Its clean-clone CI run was stopped 48 minutes into its sign-off,
because at the pace of that run it could not end within the session, and its model bench had raised the pump's
charge gain by about 65 % at tt, which put loop_gain_max at ff at risk before the run reached it (failure note "pdcp:
the repaired comparator's CI run was stopped, and its pump gain rose"). The schematic, layout and benches of the
product are those of the previous release.
