# combiner bench: band 3's plates were still charging in the measured periods

## Cause
The band-3 capacitor of every stage and of inbuf's copy has a floating plate (bp3) and a series switch node (bs3).
The bench started bp0 to bp2 at their periodic level but left bp3 and bs3 at their DC level near 0 V. In band 2,
where both float together, stage 4's bp3 read at each reference edge rose from 0.10 V at 41 ns to 0.13 V at 121 ns
and was still rising when the long run ended at 127.7 ns. The short trials of the lock-voltage search started from
the same wrong level, so the 75 MHz lock voltage was also off, by 4.5 mV at tt (ngspice on signoff's tt decks,
schematic, no mismatch, 22 December 2026).

## Fix
bp3 and bs3 start at the levels that the delay-line bench gives them (float3 and float3s). In the same run stage 4's
bp3 then holds 0.241 V from 68 ns on, next to 0.23 V on bp0. The 75 MHz figures move, and the 150 MHz ones (band 0)
hardly do. The table below compares four mismatch samples, where each spur is given over the last four and the last
two periods (signoff's tt sample decks run by ngspice, old deck of commit 10bdb45, new of commit 209de02).

| Seed | 150 MHz before | 150 MHz after | 75 MHz before | 75 MHz after |
|---|---|---|---|---|
| 4 | −48.36 / −47.93 dBc | −48.37 / −47.91 dBc | −43.71 / −43.69 dBc | −44.21 / −44.21 dBc |
| 5 | −40.62 / −40.73 dBc | −40.63 / −40.75 dBc | −41.95 / −41.94 dBc | −42.65 / −42.65 dBc |
| 17 | −40.43 / −40.58 dBc | −40.42 / −40.59 dBc | −39.03 / −39.02 dBc | −39.27 / −39.27 dBc |
| 23 | −42.76 / −42.77 dBc | −42.83 / −42.82 dBc | −42.50 / −42.53 dBc | −41.95 / −41.96 dBc |

Over 30 samples (signoff sim at tt, commit 209de02) the worst spur is −35.80 dBc at seed 10, which read −35.86 dBc
before, so spur_mismatch still holds by 0.8 dB. At 150 MHz the spur over the last two periods still differs from
the one over the last four by up to 0.46 dB (seed 4, 0.43 dB before the fix), so the pattern there is no better
settled than before.
