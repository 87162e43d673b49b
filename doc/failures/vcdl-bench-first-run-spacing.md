# vcdl bench: no delay measured at ss, −40 °C, because the first run's reference edges came too close

## Cause
The crossings run of 21 December 2026 (commit 7886ffa, schematic) printed no vcdl figure at ss_cold, which is ss at
1.71 V and −40 °C with high passives. The first run, at vctrl = vdd in band 0, times the line with a guessed delay of
4 ns, so its reference edges come 3.2 ns and then 4 ns apart. At this crossing the pulse former is slower than that.
t0 rises 1.15 ns after the reference source's edge, the clear from t2's tap buffer arrives 1.35 ns later, and t0 falls
0.94 ns after the clear. The second reference edge therefore sets the pulse again only 0.6 ns after t0 fell. That low
gap does not survive stages 1 and 2, so t2 never rises a second time, inbuf is never cleared, and its flip-flop (whose
D is its own Q_N) toggles off on the third reference edge. No rising t0 edge follows, every delay measure fails, the
next run gets a time step of zero, and ngspice stops on "TSTEP is invalid" in all 20 band runs.

The line itself works at this crossing. Its delay at vctrl = vdd is 4.90 ns, against 3.92 ns at ss, 105 °C, and the
combiner bench of the same run locks its line at 150 MHz in band 0 and at 75 MHz in band 2.

## Fix
The first run now spaces its pulses one 150 MHz period (6.67 ns) apart, the shortest reference period of the part,
and still looks for its edges about a 4 ns delay, so that the fastest corners keep their window. The band runs take
their period from the measured delay, as before. With this change and the one in "vcdl bench: pattern spur at ff,
105 °C follows the position of the pulse in flight", `signoff sim benches/crossings.toml vcdl --corner ss_cold` gave
fout_low 157.4 MHz, fout_high 613.1 MHz, overlap 29.7 % and pattern spur −51.6 dBc (21 December 2026, schematic).
