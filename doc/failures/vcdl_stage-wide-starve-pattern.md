# vcdl_stage: a W 24 L 2 starve device split the bands and bent the line's pattern

## Cause
To keep the gate drive near its old value, MNS went to W 24 L 2 (0.28 % current spread at 0.88 V of gate drive),
with the 8 I vbn replica at W 15 L 2 and the other NMOS replicas at W 7.5 L 2 (a trial branch, not in this release). The device's
channel, which sits on the switch node, doubled. Each edge then drops the ramp further by charge sharing and kicks
vbn harder (inferred from the tap delays, as for the W 60 L 2 device), so the line runs faster, its first stage interval grows 20 to 35 ps longer than the others at the top
of band 0, and the band steps no longer meet.

The table below lists the delay-line bench at ss and ff (schematic, `signoff sim`, 21 December 2026) against the CI
run of 2e499e9.

| Corner | Figure | W 24 L 1 | W 24 L 2 |
|---|---|---|---|
| ss | fout_low_mhz, fout_high_mhz | 176.5, 634.1 | 184.7, 752.5 |
| ss | overlap_min_pct | 15.4 | −7.9 (band 0 starts at 515 MHz, band 1 ends at 502 MHz) |
| ss | pattern_spur_dbc | −39.0 | −24.7 |
| ff | fout_low_mhz, fout_high_mhz | 291.4, 1051.3 | 308.4, 1296.1 |
| ff | overlap_min_pct, pattern_spur_dbc | 30.4, −38.6 | 14.1, −23.6 |

## Fix
None. The channel area of MNS on the switch node has to stay near 24 µm² and its gate drive near 0.8 V at tt, which
leaves its current spread where it was. The line returned to the W 12 L 2 device of those trial cells.
