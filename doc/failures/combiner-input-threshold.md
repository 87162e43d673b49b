# combiner: input inverter switched 160 mV below mid-supply

## Cause
The first input inverter sized for mismatch used standard devices (NMOS W 2 L 0.5, PMOS W 10 L 0.5). At lengths of
0.25 µm and more the standard PMOS has a threshold near 1 V, so a DC sweep put the switching point at 0.74 V at tt,
and it moved by about 0.7 mV/K. Even taps fall and odd taps rise on the reference edge, so on the 0.93 V/ns tap edges
the pulses would have lost about 300 ps of their 833 ps and the output duty would have dropped to about 31 %.

## Fix
The input inverter uses an LVT PMOS (W 7.5, L 0.5) against an NMOS (W 6, L 0.4). Its switching point stays within
25 mV of vdd/2 at tt, ss, ff and the crossing corners, and the combiner bench reads 49.8 % (tt), 50.2 % (ss) and
50.4 % (ff) of duty at the 0.5 pF load for a line delay of one period.
