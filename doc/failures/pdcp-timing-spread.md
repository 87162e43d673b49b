# pdcp: minimum-size flip-flops and drivers spread the pulse widths

## Cause
The first flip-flops, reset gates and drivers used 0.5 µm to 1 µm devices at L = 0.15 µm, and each stage added 1 ps to
3 ps (1σ) of delay spread between the up and dn paths. With a reset pulse of 330 ps the width difference spread by
about 9 ps (1σ).

## Fix
Every device on the two paths is two to four times wider, which shortens the reset pulse to about 240 ps and brings
the spread of each stage to 0.5 ps to 1.5 ps.
