# vcdl_stage: restoring inverter left no overlap between bands

## Cause
The first restoring inverter (NMOS W 4 L 0.6, LVT PMOS W 6 L 0.6) drove a tap that still carried the old combiner
and tap-buffer inputs (about 2 µm² of gate each). On a ramp of about 1 V/ns it added 170 to 210 ps of fixed delay to
every stage. One band's delay then moved by only 1.38 times across the window, against 1.56 times for the stage
current, and the delay-line bench read a band overlap of −27.6 % at tt.

## Fix
The restoring inverter is short and wide for the same gate area (NMOS W 8 L 0.3, LVT PMOS W 10 L 0.4), and the
combiner and tap-buffer inputs are lighter (LVT PMOS W 1.25 L 0.5, NMOS W 1 L 0.4), which a restored tap edge
allows. The fixed part falls to about 35 ps a stage. A fixed capacitor sets the ramp load at the first loop's stage
current, and b1 switches 2.4 times b0's capacitor instead of twice, which keeps every band overlap above 10 % at ss
while the line still reaches 600 MHz at ss and 300 MHz at ff.
