# vcdl_stage: a higher starve overdrive slowed vbn and raised the line pattern

## Cause
MNS went from W 24 L 1 to W 12 L 2. On the same gate area its threshold spread is unchanged, but it runs at about
0.45 V of overdrive instead of 0.24 V, so gm/I falls from 8.4 to 3.9 V⁻¹ and the current spread from 0.57 % to
0.27 % (1σ, from the kit's matching constant). The rbias replicas took the same length (W 3.75 L 2). The replica
diode's transconductance fell by the same factor while vbn kept its load, so the vbn pole halved, and each stage's
switch node now swings to a higher saturation voltage and kicks vbn harder. The kicks of one wavefront add up before
vbn recovers, and the first and last stage intervals of the line drew apart.

The table below compares the schematic runs (`signoff sim`, tt, 21 December 2026) with the CI run of 2e499e9.

| Bench, tt | Figure | W 24 L 1 | W 12 L 2, legs at 4 I | W 12 L 2, vbn leg at 8 I |
|---|---|---|---|---|
| vcdl | pattern_spur_dbc | −35.9 | −33.3 | −37.6 |
| vcdl | fout_low_mhz, fout_high_mhz | 223.0, 809.1 | 232.4, 856.4 | 218.4, 807.8 |
| vcdl | overlap_min_pct | 23.6 | 21.2 | 25.1 |
| biasstep | settle_ns | 52.3 | 74.3 | 66.3 |

## Fix
The vbn replica leg runs at 8 I, with eight copies of MX and MPF and the replica at W 7.5 L 2 (1/1.6 of a stage),
which restores the vbn pole. The vbp leg and the single-stage legs of the input buffer copy and the dummy stay at
4 I. The current settling stays 14 ns slower than before, worst after a release from preset to 0.8 vdd.
