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
Not made yet. A pump current that steps with the band would flatten K across bands. The same model parameters,
with the pump current scaled by 1, 0.8, 0.64 and 0.51 in bands 0 to 3 (a calculation on the model, no circuit run),
give K from 0.065 to 0.128 at tt, 0.058 to 0.112 at ss and 0.058 to 0.174 at ff, inside 0.03 to 0.2 everywhere; with
1, 0.71, 0.51 and 0.36 (the inverse of the band delay ratio of about 1.4) they give 0.051 to 0.114, 0.058 to 0.094
and 0.041 to 0.154. The 150 MHz lock point stays in band 0 at tt and ss, so the loop bench's settling there is
unchanged; at ff it is band 1, whose gain falls from 0.100 to about 0.08. The band bits b0 and b1 would switch pump
reference legs in rbias (or the pump mirror's units in pdcp); the comparator bench, its mismatch samples and the
loop must then be run in every band.
