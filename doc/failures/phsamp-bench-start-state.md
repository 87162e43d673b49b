# phsamp bench: every readout run wrong at ss, −40 °C from an undefined start state

## Cause
The crossings run of 21 December 2026 (commit 7886ffa, schematic) gave phsamp_errors = 30 at ss_cold, which is ss at
1.71 V and −40 °C with high passives. Every 1T readout had one wrong output and every 2T and 3T readout two, at both
frequencies and all three duties. The early and late thresholds were 118 ps and every early and late flag read right.

Each readout run starts from the DC operating point, which the bench expects to leave every flip-flop at 0. At this
crossing the operating point leaves the clear flip-flop of the harmonic latch (dfxbp_1) half switched, with Q at
0.48 V and Q_N at 0 V, and it resolves only about 4.4 ns into the run. The bench's start check fails on that (one
error a run). The set flip-flop takes Q_N as its data, so the first t0 edge leaves the latch clear, and the first
sample reads h = 0 where the 2T case expects hm3 = 1 and the 3T case expects hm2 = 1. From the second t0 edge on
(8.1 ns at 150 MHz) the latch sets and clears as designed and both flags read right.

## Fix
The bench now starts the latch cleared with `.nodeset v(xdut.clear_q)=0 v(xdut.clear_n)={vdd}` and keeps its start
check. `signoff sim benches/crossings.toml phsamp --corner ss_cold` then gave phsamp_errors = 0 with thresholds of
118 ps (21 December 2026, schematic). In the part the latch powers up in either state and is right from the second t0
edge on, which the 8-cycle harmonic rule of the logic absorbs.
