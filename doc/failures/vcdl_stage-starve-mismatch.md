# vcdl_stage: stage mismatch still above the 2 ps aim

## Cause
The restoring inverter holds its threshold to 2.1 mV (1 sigma), which is under 2 ps on the ramp, but every rising tap
edge is timed by the NMOS starve device's current. At W 24 L 1 and 146 µA its current spreads by 0.56 % (1 sigma, DC
Monte Carlo of 40 devices at tt), which is about 4.7 ps of an 848 ps stage at 150 MHz. The combiner bench reads 5.5 ps
(1 sigma) a stage over ten samples, and 8 of 30 samples stay above −35 dBc (worst −32.6 dBc).

## Status
Open. A starve device of W 48 L 2 halves the spread (0.25 %) but, biased from the replica's L 1 device, carries 27 %
more current, which moves every band. The replica in rbias must take the same length before the stage can.

Later: the starve device and its replicas went to L 2 together (W 12 L 2, replicas W 3.75 L 2, the vbn leg at 8 I),
and every one of the 30 combiner samples meets −35 dBc ("vcdl_stage: no single device set the worst mismatch spur").
