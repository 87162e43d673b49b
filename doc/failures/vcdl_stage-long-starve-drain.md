# vcdl_stage: a five times larger starve device broke the line's range and pattern

## Cause
To cut the current spread of the starve devices, MNS went from W 24 L 1 to W 60 L 2 and MPS from W 43 L 0.75 to
W 86 L 1.5, with the rbias replicas at the same lengths and ratios (W 18.75 L 2 and W 24 L 1.5). The larger MNS hangs
on the switch's source node, which sits at vss between edges. When the switch closes, that node must rise to the
device's saturation voltage, and in triode its gate-channel capacitance (about 0.5 pF, estimated from the area) takes
its charge from the ramp, so the ramp drops at once and the drain swing couples into vbn. This was inferred from the
tap delays, and the node was not probed. At tt the line
lost most of its control range and its wavefront lost its even spacing.

The runs below were made on the schematic with `signoff sim` on 21 December 2026. The previous sizes' figures come
from the CI run of commit 2e499e9, whose cells are those of ce78259.

| Bench, corner | Figure | Previous sizes | W 60 L 2, W 86 L 1.5 |
|---|---|---|---|
| vcdl, tt | line delay at vctrl = vdd, band 0 | 2.88 ns | 2.33 ns |
| vcdl, tt | line delay at 0.7 vdd − 50 mV, band 0 | 4.94 ns | 2.60 ns (2.48 ns at 1.055 V) |
| vcdl, tt | fout_low, fout_high, overlap, pattern spur | 223 MHz, 809 MHz, 23.6 %, −35.9 dBc | not measured (tap edges lost at the second point) |
| combiner, tt, duty 0.75 | D = T at 150 MHz | band 0 at 0.71 V | out of reach in band 1 (held at 0.59 V, 6.18 ns) |
| combiner, tt, duty 0.75 | spur without mismatch, 150 MHz | −42.2 dBc (edge errors 0, −6.5, −4.0, 0.6 ps) | −22.1 dBc (edge errors 0, 79, 80, 37 ps) |
| combiner, tt, duty 0.25 and 0.75 | cycles_per_ref | 4, 4 | 4, 4 |
| biasstep, tt | settle_ns | 52.3 | 162.3 |

The vbn and vbp nodes carry about four times the gate load, and the replica diodes' transconductance did not
change, so the stage currents settle three times slower.

## Fix
None with this device. The mismatch samples were not run on it. Current matching has to come from a higher
overdrive at about the present gate area, which leaves the switch node's charge and the bias nodes' load near their
present values.
