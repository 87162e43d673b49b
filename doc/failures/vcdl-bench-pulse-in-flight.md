# vcdl bench: pattern spur at ff, 105 °C follows the position of the pulse in flight

## Cause
The crossings run of 21 December 2026 (commit 7886ffa, schematic) gave pattern_spur_dbc = −33.4 dBc against at most
−35 dBc at ff_hot, which is ff at 1.71 V and 105 °C with low passives (−32.9 dBc at 1.89 V). The worst point is band 0
at the top of the window (vctrl = 1.147 V, D = 3.96 ns), where stage 1 takes 509 ps and stages 2 to 8 take 492 to
496 ps, so the tap-2 edge sits 13.8 ps late.

The bench launches the pulse before the timed one only 0.8 of the expected delay after its own predecessor. That pulse
crosses the line in 3.49 ns instead of 3.96 ns, so its t8 edge arrives 0.49 ns before the timed t0 edge instead of at
it, as in lock. vbn carries a sawtooth at the stage rate (it sags 2 to 8 mV during each starved ramp and recovers at
the next tap edge). Without a t8 edge at t0, vbn is at the bottom of a long sag when stage 1 starts, 4 mV below what
stages 2 and 5 see, and stage 1's ramp is 2.8 % slower. With the first two pulses also one expected delay apart, the
same point reads −46.6 dBc, but band 2 at the top of the window, timed with a period 5.5 % short of its delay, then
reads −34.2 dBc with the opposite pattern (tap 2 early by 23 ps). The figure therefore follows where the pulse in
flight sits, as in "Delay line: settled delay moves with the reference period", rather than the pattern that a locked
line carries.

## Fix
The earlier pulses are now launched one period apart, and each point runs again, up to four times, with the period set
to the measured delay until the two agree within 0.5 %, so that the previous t8 edge meets t0 as in lock. Most points
need one repeat, which doubles the bench's run time. `signoff sim benches/crossings.toml vcdl --corner ff_hot` then
gave a pattern spur of −45.6 dBc and fout_low 315.2 MHz (still a miss, see "Delay line: slow end at ff, 105 °C"), and
the tt run −46.8 dBc against −35.9 dBc before (21 December 2026, schematic). The sawtooth on vbn remains a property of
the circuit, and more decoupling on vbn would reduce it.
