# pdcp: the extracted comparator spreads about twice as wide as its schematic under mismatch

## Cause
The first whole run of the 30 mismatch samples on the extracted pdcp (signoff/pdcp.toml, tt, commit 5fd3053, 22
December 2026, every other cell of the bench from its schematic) missed all three sampled rows. The table gives mean
± 3σ in ps beside the schematic's 30 samples of commit 55515d1 (whose second mid-window point was code 3 at 0.5 vdd).

| Point | Extracted, mean | Extracted, σ | Extracted, mean ± 3σ | Schematic, mean ± 3σ |
|---|---:|---:|---|---|
| code 0, 0.5 vdd, 150 MHz | −2.2 | 10.8 | −34.5 to 30.0 | −20.3 to 14.3 |
| code 2, 0.39 vdd, 75 MHz (static_error_ps is the worse of these two) | −1.6 | 14.9 | −46.2 to 43.0 | not run |
| static_error_ps | −1.5 | 15.2 | −47.1 to 44.0 | −21.6 to 15.4 |
| code 1, 0.2 vdd, 75 MHz | 4.4 | 15.9 | −43.4 to 52.3 | −26.3 to 22.7 |
| code 3, 0.8 vdd, 75 MHz | −13.0 | 13.5 | −53.4 to 27.5 | −27.5 to 19.7 |

The UP and DN pulses at zero error are 431.5 and 434.6 ps wide on the extraction (mean of the samples, code 0) against
233.7 and 235.1 ps on the schematic. The reset path's wiring nearly doubles the overlap, during which both mirror
currents flow, so every current mismatch between them shifts the balance point about twice as far in time. The
extraction draws each finger's mismatch apart, scaled by its own area, which gives the same spread for a device as
the schematic's multi-finger draw, so the extra spread is the drawn circuit's.

## Fix
None yet. The rows stand in signoff/pending with these figures. The reset loop and the latch drivers must be sized
for their extracted load and the reset wiring shortened, to bring the overlap back to the schematic's, and the switch
inputs made insensitive to their wiring, which also addresses the −11.6 ps at 0.8 vdd at tt without mismatch.
