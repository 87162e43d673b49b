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
The reset loop and the overlap latches' turn-on devices are now sized for their extracted load
(pdcp-extracted-overlap.md), which brings the pulses at zero error to 235.4 and 222.3 ps at tt on the extraction of
commit ec26777. The samples of that design (`signoff sim signoff/pdcp.toml pdcp -j 3`, tt, extraction) spread less but
still miss the rows. The following table gives mean ± 3σ in ps over the first 27 of the 30 fixed seeds, which had
finished when this note was written.

| Point | Mean | σ | Mean ± 3σ |
|---|---:|---:|---|
| code 0, 0.5 vdd, 150 MHz | −0.7 | 6.4 | −20.0 to 18.5 |
| code 2, 0.39 vdd, 75 MHz | 6.0 | 8.8 | −20.2 to 32.3 |
| static_error_ps | 4.1 | 10.4 | −27.1 to 35.3 |
| code 1, 0.2 vdd, 75 MHz | 8.7 | 9.3 | −19.2 to 36.6 |
| code 3, 0.8 vdd, 75 MHz | −11.7 | 8.2 | −36.3 to 12.9 |
| UP width, code 0 | 236.3 | 2.7 | 228.3 to 244.3 |
| DN width, code 0 | 222.0 | 1.6 | 217.2 to 226.8 |

Each σ fell by 31 to 41 %, less than the overlap, and the window ends keep the offsets of pdcp-switch-input-wiring.md, so
pdcp_mismatch_low and pdcp_mismatch_high still miss at their upper and lower ends.

## Status
Not in the product. This fix was held by commit f999204 (branch extracted-comparator, with the resized front end, the
wider up cascode and the model change together). Its clean-clone CI run was stopped 48 minutes into its sign-off,
because at the pace of that run it could not end within the session, and its model bench had raised the pump's
charge gain by about 65 % at tt, which put loop_gain_max at ff at risk before the run reached it (failure note "pdcp:
the repaired comparator's CI run was stopped, and its pump gain rose"). The schematic, layout and benches of the
product are those of the previous release.
