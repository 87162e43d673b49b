# Loop: gain above 0.2 a cycle in the slow bands

## Cause
The loop gain per reference cycle is K = Icp·|Kv|/C. Within a band the stage current I sets the delay, so
|Kv| = D·|d ln I/d vctrl| near lock, and in lock D = T. The pump's bias follows the stage current but not the band:
the switched band capacitors slow the line without changing I, so at the same vctrl band 3 has about twice the delay
of band 0, about twice |Kv|, and about twice K. The model bench on the parameters of the clean-clone CI run of
commit 755400c (schematic, 21 December 2026) gives, over 0.2 to 0.8 vdd where each band can hold lock:

| Corner | Band 0 | Band 1 | Band 2 | Band 3 |
|---|---|---|---|---|
| tt | 0.082 to 0.114 | 0.081 to 0.160 | 0.117 to 0.177 | 0.142 to 0.217 |
| ss | 0.058 to 0.091 | 0.082 to 0.132 | 0.119 to 0.175 | none in range |
| ff | 0.125 to 0.153 | 0.100 to 0.218 | 0.097 to 0.250 | 0.113 to 0.225 |

So k_max misses 0.2 at tt (band 3 at 0.8 vdd) and at ff (band 2 at 0.26 vdd), while k_min (0.058 at ss, band 0) is
well above 0.03. A uniform cut of K (more loop capacitance or less pump current) cannot serve: the lowest K sits at
the 150 MHz lock point that the loop bench runs, where a quarter less gain would need about 51 cycles for the 100 ps
step to settle at ss, past the bench's 50, and a longer loop deck, past 30 minutes at ff.

## Fix
The pump current now steps with the band inside pdcp. Its reference leg is five equal units of four nb fingers
into a wider diode (MP40, 15 fingers against 12 in MP41 and MP42), so code 0 keeps the old current, and b0 high
turns one unit off and b1 high two, giving 1, 0.8, 0.6 and 0.4 of it in codes 0 to 3 (commit 259174b). Each
switched unit has its gate switched between nb and vss, so no switch carries mirror current. DC operating points of
pdcp with rbias (schematic, 21 December 2026, a deck outside sign-off) put the steps at 0.801 to 0.817, 0.604 to
0.620 and 0.403 to 0.418 of code 0 over tt, ss and ff and 0.2 to 0.8 vdd, the higher ratios at 0.8 vdd. The
comparator bench at tt, code 0, gave −0.44, 9.33 and −4.44 ps (commit 259174b), as before.

Scaling each band's range in the table above by its measured step, the least step for the low end and the
greatest for the high end, gives K from 0.057 to 0.130 at tt, 0.058 to 0.109 at ss and 0.046 to 0.176 at ff, the
largest in band 1 at ff and the least in band 3 at ff. This is a calculation, not a model bench run.

The model bench now measures the pump of every band code at 0.2, 0.5 and 0.8 vdd, and K in each band takes that
band's own tables. With the band-3 capacitor of the slow-end fix it gives K from 0.066 to 0.113 at tt, 0.058 to 0.107
at ss and 0.058 to 0.178 at ff (band 1 at 0.38 V), so loop_gain_min and loop_gain_max are met at every corner
(`signoff sim`, schematic, commit a0dfd68, 21 December 2026).
