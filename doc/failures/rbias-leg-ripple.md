# rbias: the single-stage legs rippled four times more than the shared ones

## Cause
The legs of the input buffer copy and of the t8 dummy each bias one stage, so the stage's own edge moved its bias node by 62 to 72 mV, against 12 to 16 mV on the shared vbp and vbn. The t0 edge would then be starved more than the t8 edge. Running those legs at half current also made them settle over ten periods at 0.2 vdd.

## Fix
vbpi, vbni, vbpd and vbnd each carry a MOS capacitor of about 2 to 3 pF, near the gate load of eight stages, and every leg runs at 4 I. The ripple through one period is now 14 mV on the input buffer legs, 8 mV on the dummy legs and 12 to 17 mV on vbp and vbn (tt), and at most 17 mV on any bias node at tt, ss and ff.
