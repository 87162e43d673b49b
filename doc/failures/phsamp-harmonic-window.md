# phsamp: harmonic samplers read the latch too late

## Cause
Edges 0 and 2 reach the latch as rising tap-buffer edges, while edges 3 and 5 are falling ones, and the tap buffer's
rising edge is the slower. With one clkdlybuf4s50_1 in the sampling clock a sample had to come 633 ps after a latch
edge at ss, which left 200 ps of the T/8 (833 ps at 150 MHz) spacing.

## Fix
A second clkdlybuf4s50_1 in each sampling clock centres the window. A sample now needs at most 138 ps after and
120 ps before a latch edge at any corner, so at least 695 ps of the T/8 spacing is margin.
