# vcdl_stage: a starve device at twice the overdrive slowed vbn and lost headroom at ss

## Cause
MNS went from W 24 L 1 to W 12 L 2. On the same gate area its threshold spread is unchanged, but it runs at about
0.45 V of overdrive instead of 0.24 V, so gm/I falls from 8.4 to 3.9 V⁻¹ and the current spread from 0.57 % to
0.27 % (1σ, from the kit's matching constant). The rbias replicas took the same length (W 3.75 L 2). The replica
diode's transconductance fell by the same factor while vbn kept its load, so the vbn pole halved, and each stage's
switch node now swings to a higher saturation voltage and kicks vbn harder. The kicks of one wavefront add up before
vbn recovers, so the first stage interval of the line drew apart from the others.

Running the vbn replica leg at 8 I (eight copies of MX and MPF, replica W 7.5 L 2) restored most of the settling and
the tt pattern, but at ss vbn reaches 1.40 V in preset and MNS leaves saturation before the ramp reaches the
restoring threshold. The line's preset delay at ss rose from 3.92 ns to 4.77 ns, the delay-line bench's first
point (timed at a 4 ns period) lost its second pulse, and no band figure was measured at ss. A copy of that deck
whose first point is timed at a 5 ns period, run in ngspice outside signoff, gave 172.0 and 619.7 MHz, an overlap of
12.4 % and a pattern of −40.6 dBc at ss, so the bands still meet there with less margin. At ff the first stage
interval at the top of band 0 was 13 ps longer than the others.

The table below compares the schematic runs (`signoff sim`, 21 December 2026) with the CI run of 2e499e9. The 8 I
column is the cells that this release took over from the trial branch starve (W 12 L 2, vbn leg at 8 I).

| Bench | Figure | W 24 L 1 | W 12 L 2, legs at 4 I | W 12 L 2, vbn leg at 8 I |
|---|---|---|---|---|
| vcdl, tt | pattern_spur_dbc | −35.9 | −33.3 | −37.6 |
| vcdl, tt | fout_low_mhz, fout_high_mhz | 223.0, 809.1 | 232.4, 856.4 | 218.4, 807.8 |
| vcdl, tt | overlap_min_pct | 23.6 | 21.2 | 25.1 |
| vcdl, ss | fout, overlap, pattern | 176.5, 634.1, 15.4 %, −39.0 | not run | not measured (first point lost its edges); 172.0, 619.7, 12.4 %, −40.6 from the 5 ns copy |
| vcdl, ff | fout_low_mhz, fout_high_mhz | 291.4, 1051.3 | not run | 286.2, 1057.4 |
| vcdl, ff | overlap_min_pct, pattern_spur_dbc | 30.4, −38.6 | not run | 32.8, −33.7 |
| biasstep, tt | settle_ns | 52.3 | 74.3 | 66.3 |
| combiner, tt, 30 samples | spur_dbc, worst | −32.62 (4 above −35) | not run | −35.12 (none above −35) |
| combiner, tt, ss, ff | cycles_per_ref at duty 0.25 and 0.75 | 4 | not run | 4 |
| combiner, tt, ss, ff | spur at 150 MHz without mismatch | −42.2, −46.4, −43.7 | not run | −45.5, −47.3, −48.9 |

## Status
Open for the settling. The 8 I vbn leg is kept on those cells, where every mismatch sample of the combiner bench meets −35 dBc, but the
line pattern at ff misses −35 dBc, the current settling is 14 ns slower, and the delay-line bench needs a longer first
period at ss. A W 24 L 2 device, tried next for less gate drive, split the bands. At L 2 the current spread is about
0.27 % for any width from 12 to 24 µm, because gm/I rises with the area, so a lower gate drive at the same matching
needs a larger channel on the switch node.

The delay-line bench was later repaired to time each point as in lock ("vcdl bench: pattern spur at ff, 105 °C
follows the position of the pulse in flight"). On those trial cells it then gave, at ss and ff, fout_low 172.3 and
286.6 MHz, fout_high 621.8 and 1062.1 MHz, overlap 12.2 and 32.7 % and a pattern spur of −48.3 dBc at both
(`signoff sim signoff/dll.toml vcdl --corner ss` and `ff`, schematic, 21 December 2026), so the ff miss above came
from the bench. Those cells are now in this release. Their runs on the schematic (21 December 2026): loop at tt, ss,
ff locked with static errors of 6.1, 7.4 and 12.0 ps; the 30 comparator samples give −18.97 to 15.26 ps (mean ± 3σ);
the current settling (biasstep) is 66.3, 93.7 and 51.3 ns, which stays a miss listed in signoff/pending.
