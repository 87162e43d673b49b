# dll_ctrl: band trial too short at the least loop gain

## Cause
The band trial was first cut at 200 cycles and too_fast at 128 cycles of vc_hi in band 0, from a settling estimate
that took the preset error as at most T/2. From vdd the error is up to 0.71·T (band 2 at 75 MHz at tt), and a lock
point close to a window edge is approached slowly. Around the loop model at K = 0.03, band 2 at 75 MHz had its first
clean cycle 178 cycles after en, so the 32-cycle lock count could not end within the trial. With the tt line delays
scaled by 1.25, a 150 MHz lock point 25 mV under the window top cleared vc_hi only after 151 cycles and was called
too_fast.

## Fix
The trial lasts 320 cycles, and vc_hi in the first band is judged at its time-out. The slowest lock found (207
cycles to the first clean cycle, 242 to lock) then fits with a third to spare, and three failed bands at the full
time-out with such a lock still take 16.5 µs at 75 MHz. The logic bench keeps a case at each window edge.
