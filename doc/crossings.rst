.. ============================================================================
.. crossings.rst           block benches at the corner crossings
.. ============================================================================

==============================
dll_x4 at the corner crossings
==============================

1. Crossing corners
===================

The sign-off corners pair slow devices with the hot end of the range and fast devices with the cold end, and move the
resistors and capacitors with the process. The specification's ranges (1.8 V ±5 %, −40 to 105 °C, process and
passives) also allow the crossings below, which ``benches/crossings.toml`` adds on top of the sign-off configuration.
The table gives every corner that this document reports.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 14 22 30

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Use
   * - tt
     - tt
     - 1.80 V
     - 27 °C
     - typical
     - sign-off
   * - ss
     - ss
     - 1.71 V
     - 105 °C
     - high
     - sign-off
   * - ff
     - ff
     - 1.89 V
     - −40 °C
     - low
     - sign-off
   * - ss_cold
     - ss
     - 1.71 V
     - −40 °C
     - high
     - crossing
   * - ff_hot
     - ff
     - 1.71 V
     - 105 °C
     - low
     - crossing, also run at 1.89 V
   * - tt_rc_high
     - tt
     - 1.80 V
     - 27 °C
     - high
     - crossing
   * - tt_rc_low
     - tt
     - 1.80 V
     - 27 °C
     - low
     - crossing

signoff accepts the four crossing names, and the header of each run's deck carries the crossing's settings. For
ss_cold, for example, the deck loads ``parameters_fet_ss``, ``parameters_res_high``, ``parameters_cap_high``, the ss
corner and ``res_high__cap_high``, with ``.temp -40`` and ``vdd=1.71``.

The low supply is the harder one at ss_cold, because every block is slowest there and has the least headroom (bias
start-up, the window comparator, the divider and the samplers). The three benches that miss at ss_cold were also run
at 1.89 V and gave 0 sampler errors, a start-up of 839 ns and a settling of 73.5 ns, against 30, 1046 ns and 91.7 ns
at 1.71 V. At ff_hot neither supply is clearly harder, so ff_hot was run at both. The line's slow end is the figure at
risk there, and it is almost the same at the two supplies (314.4 MHz at 1.71 V and 315.3 MHz at 1.89 V), because the
higher supply raises both the stage current and the swing of the starved node. The line's slow end and pattern spur
are slightly worse at 1.89 V and the bias settling is worse at 1.71 V (74.9 ns against 60.7 ns), so ff_hot stays
defined at 1.71 V and the 1.89 V results stand beside it in section 3.

2. Runs
=======

Each block's shortest bench was run once at the four crossings, on the schematic netlists of commit 7886ffa, on
21 December 2026 (04:42 to 05:12 UTC), with the command of ``make crossings`` at three cores:

.. code-block:: sh

   make netlist venv
   PATH=$PWD/build/venv/bin:$PATH \
   signoff sim benches/crossings.toml vcdl pdcp combiner div2 phsamp vwin rbias biasstep \
       --corner ss_cold,ff_hot,tt_rc_high,tt_rc_low --samples 0 -j 3 --out build/crossings

ff_hot was run again at 1.89 V on the same day (05:27 to 05:41 UTC) with ``--corner ff_hot --at vdd=1.89`` in place of
the corner list and ``--out build/crossings_ff_hot_1v89``. The phsamp, rbias and biasstep benches were run at ss_cold
and 1.89 V in the same way (05:46 to 05:51 UTC, ``--out build/crossings_ss_cold_1v89``). No mismatch sample was run,
so the rows that hold 30 samples (pdcp_static_error and spur_mismatch) have no figure at the crossings.

The tt, ss and ff figures beside them come from the clean-clone CI run of commit 2e499e9 (21 December 2026). The
circuits, benches and configuration of 2e499e9 and 7886ffa are the same, and the two commits differ only in documents
and the pending list.

3. Results
==========

The table gives every figure of these benches that has a row in the sign-off configuration, against its limit, at each
crossing and at the three sign-off corners. A figure outside its limit is marked "miss". Every figure comes from
ngspice on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 10 10 6 6 6

   * - Row (figure)
     - Limit
     - ss_cold
     - ff_hot
     - tt_rc_high
     - tt_rc_low
     - ff_hot, 1.89 V
     - tt
     - ss
     - ff
   * - fout_low (vcdl.fout_low_mhz)
     - ≤ 300 MHz
     - none (miss)
     - 314.4 (miss)
     - 174.2
     - 293.0
     - 315.3 (miss)
     - 223.0
     - 176.5
     - 291.4
   * - fout_high (vcdl.fout_high_mhz)
     - ≥ 600 MHz
     - none (miss)
     - 1009.1
     - 664.9
     - 996.1
     - 1034.7
     - 809.1
     - 634.1
     - 1051.3
   * - band_overlap (vcdl.overlap_min_pct)
     - ≥ 10 %
     - none (miss)
     - 16.1
     - 21.2
     - 26.4
     - 18.9
     - 23.6
     - 15.4
     - 30.4
   * - line_pattern_spur (vcdl.pattern_spur_dbc)
     - ≤ −35 dBc
     - none (miss)
     - −33.4 (miss)
     - −41.7
     - −36.8
     - −32.9 (miss)
     - −35.9
     - −39.0
     - −38.6
   * - pdcp_static_error_corners (pdcp.static_error_ps)
     - ±30 ps
     - 2.7
     - 3.4
     - 0.5
     - 1.7
     - 2.6
     - 3.6
     - −0.9
     - −1.7
   * - pdcp_error_low (pdcp.static_error_low_ps)
     - ±30 ps
     - 26.5
     - 10.9
     - 20.8
     - 11.2
     - 8.5
     - 18.6
     - 13.7
     - 11.0
   * - pdcp_error_high (pdcp.static_error_high_ps)
     - ±30 ps
     - 6.1
     - −7.4
     - −2.7
     - −4.9
     - −8.6
     - −3.4
     - −7.2
     - −3.4
   * - output_cycles (combiner.cycles_per_ref, duty 25 and 75 %)
     - 4
     - 4, 4
     - 4, 4
     - 4, 4
     - 4, 4
     - 4, 4
     - 4, 4
     - 4, 4
     - 4, 4
   * - divider_fmax (div2.fmax_mhz)
     - ≥ 720 MHz
     - 2500
     - 4000
     - 4000
     - 4000
     - 4000
     - 4000
     - 3500
     - 4000
   * - sampler_errors (phsamp.phsamp_errors)
     - 0
     - 30 (miss)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - sampler_threshold_early, _late (phsamp.delta_early_ps, delta_late_ps)
     - 40 to 150 ps
     - 118, 118
     - 74, 74
     - 74, 74
     - 74, 74
     - 66, 66
     - 74, 74
     - 110, 110
     - 62, 62
   * - window_low_error (vwin.low_error_mv)
     - ≤ 50 mV
     - 19.4
     - 19.1
     - 20.1
     - 20.1
     - 21.0
     - 20.1
     - 19.2
     - 21.0
   * - window_high_error (vwin.high_error_mv)
     - ≤ 50 mV
     - 15.1
     - 17.8
     - 19.0
     - 18.9
     - 20.1
     - 19.0
     - 18.0
     - 19.9
   * - bias_start (rbias.start_ns)
     - ≤ 1000 ns
     - 1046 (miss)
     - 443
     - 547
     - 438
     - 428
     - 486
     - 560
     - 421
   * - bias_wrong_points (rbias.wrong_points)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bias_settle (biasstep.settle_ns)
     - ≤ 20 ns
     - 91.7 (miss)
     - 74.9 (miss)
     - 59.5 (miss)
     - 47.7 (miss)
     - 60.7 (miss)
     - 52.3 (miss)
     - 70.1 (miss)
     - 40.9 (miss)

The combiner bench also prints its spur without mismatch, which no row holds at a single corner. The worst over both
duties and both frequencies is −51.5 dBc at ss_cold, −38.0 at ff_hot (−36.8 at 1.89 V), −43.3 at tt_rc_high and −46.1
at tt_rc_low, against −42.2, −46.3 and −43.7 at tt, ss and ff. At ff_hot the 75 MHz case is the worst, and there
band 3 stops at the bottom of the window with a delay of 12.68 ns, short of the 13.33 ns period (see the fout_low miss
below).

4. Misses
=========

Every miss of the runs of section 2 is listed below with its cause, which the named design-failure note gives in full.
Three of them came from the benches and not from the blocks. Those three benches were repaired and rerun (section 5),
and the other misses stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 16 10 16 40 18

   * - Row
     - Crossing
     - Figure
     - Cause
     - Note
   * - fout_low, fout_high, band_overlap, line_pattern_spur
     - ss_cold
     - none: the vcdl bench stopped
     - The bench's first run spaces its reference edges 3.2 ns apart, which is shorter than the pulse former's
       cycle at this crossing, so inbuf is never cleared and no delay is measured. The line works: a copy of the
       deck with a 6.67 ns first period gave 157.1 MHz, 611.1 MHz, 29.9 % and −43.6 dBc, all within their limits.
     - vcdl bench: no delay measured at ss, −40 °C
   * - fout_low
     - ff_hot
     - 314.4 MHz (315.3 at 1.89 V)
     - Band 3 reaches only 12.72 ns at the bottom of the window. The floor current rises with temperature and
       keeps the stage current at its ff value while the starved node swings 10 % less at 1.71 V.
     - vcdl: band 3 does not reach 300 MHz at ff, 105 °C
   * - line_pattern_spur
     - ff_hot
     - −33.4 dBc (−32.9 at 1.89 V)
     - The pulse before the timed one leaves t8 0.49 ns early, so stage 1 starts on the low point of the vbn
       sawtooth and runs 13.5 ps slow. A copy timed as in lock gave −45.6 dBc.
     - vcdl bench: pattern spur at ff, 105 °C follows the position of the pulse in flight
   * - sampler_errors
     - ss_cold
     - 30
     - The operating point leaves the harmonic latch's clear flip-flop half switched, so the first cycle of every
       readout is wrong. A copy of the deck with a node set on that flip-flop gave 0.
     - phsamp bench: every readout run wrong at ss, −40 °C from an undefined start state
   * - bias_start
     - ss_cold
     - 1046 ns
     - With vctrl at 0 the native input pair of the V-to-I amplifier leaves its tail device in triode, the
       amplifier runs on a tenth of its current, and its output slews onto about 1.9 pF of gates.
     - rbias: start-up at ss, −40 °C with vctrl at 0 takes 1046 ns
   * - bias_settle
     - every crossing
     - 91.7, 74.9 (60.7 at 1.89 V), 59.5 and 47.7 ns
     - Missed at tt, ss and ff as well. At ss_cold and ff_hot the worst case is the release from preset, in which
       the V-to-I amplifier slews (at ss_cold x still trails vctrl by 100 mV when the release ends).
     - rbias: stage currents settle 92 ns after a release from preset at ss, −40 °C

The comparator error at 0.2 vdd is within its limit at every crossing but reaches 26.5 ps at ss_cold, the closest that
any comparator figure comes to ±30 ps. The divider, the window comparator and the output cycle count hold with wide
margins.

The copies named above were plain ngspice runs of the decks that signoff wrote for the crossing, with the same
start-up settings, and each differed from the bench only in the change stated and in extra printed values. They show
causes and are not sign-off figures.

5. Bench repairs and reruns
===========================

The three bench faults of section 4 were repaired on the same day. The delay-line bench now spaces its first run's
pulses one 150 MHz period apart and times every later point as in lock, repeating it until the period is within 0.5 %
of the delay. The sampler bench starts the harmonic latch's clear flip-flop cleared. Each bench was then run again with
``signoff sim`` on the schematic (21 December 2026, the benches of commit fe03290), with the results below. No circuit
changed.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10 10

   * - Row (figure)
     - Limit
     - ss_cold
     - ff_hot
     - tt_rc_high
     - tt_rc_low
     - tt
     - ss
     - ff
   * - fout_low (vcdl.fout_low_mhz)
     - ≤ 300 MHz
     - 157.4
     - 315.2 (miss)
     - 174.5
     - 293.7
     - 223.4
     - 176.9
     - 292.0
   * - fout_high (vcdl.fout_high_mhz)
     - ≥ 600 MHz
     - 613.1
     - 1015.0
     - 667.4
     - 1000.7
     - 811.2
     - 636.5
     - 1055.8
   * - band_overlap (vcdl.overlap_min_pct)
     - ≥ 10 %
     - 29.7
     - 16.0
     - 21.1
     - 26.3
     - 23.6
     - 15.3
     - 30.2
   * - line_pattern_spur (vcdl.pattern_spur_dbc)
     - ≤ −35 dBc
     - −51.6
     - −45.6
     - −46.0
     - −46.4
     - −46.8
     - −48.2
     - −45.3
   * - sampler_errors (phsamp.phsamp_errors)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The sampler thresholds are unchanged (118 ps at ss_cold, 74 ps at ff_hot and at both passive crossings, and 74, 110
and 62 ps at tt, ss and ff). The pattern spur is now the one that a locked line carries, about 10 dB below the figure
of the earlier bench at the sign-off corners. The slow end at ff_hot, the bias start-up at ss_cold and the bias
settling remain misses of the blocks, and each has a row in the pending list.

6. The present cells at the crossings
=====================================

This release changes the delay stage and rbias (the NMOS starve device at W 12 L 2, its replicas at L 2, the vbn leg
at 8 I), so every block bench of section 2 was run again at the four crossings, on the schematic netlists of commit
e3a4855, on 21 December 2026 (11:18 to 11:55 UTC), with the command of ``make crossings`` at four cores and
``--out`` outside the repository. ff_hot and ss_cold were not run again at 1.89 V, and no mismatch sample was run at
the crossings. The tt, ss and ff figures beside them are those named in the README's results table for the same
cells.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10 10

   * - Row (figure)
     - Limit
     - ss_cold
     - ff_hot
     - tt_rc_high
     - tt_rc_low
     - tt
     - ss
     - ff
   * - fout_low (vcdl.fout_low_mhz)
     - ≤ 300 MHz
     - 153.3
     - 311.6 (miss)
     - 170.5
     - 288.4
     - 218.7
     - 172.3
     - 286.6
   * - fout_high (vcdl.fout_high_mhz)
     - ≥ 600 MHz
     - 604.1
     - 1012.0
     - 664.8
     - 1000.4
     - 811.3
     - 621.8
     - 1062.1
   * - band_overlap (vcdl.overlap_min_pct)
     - ≥ 10 %
     - 31.7
     - 7.6 (miss)
     - 23.3
     - 25.7
     - 24.9
     - 12.2
     - 32.7
   * - line_pattern_spur (vcdl.pattern_spur_dbc)
     - ≤ −35 dBc
     - −49.2
     - −40.6
     - −48.8
     - −47.0
     - −47.9
     - −48.3
     - −48.3
   * - line_points_settled (vcdl.unsettled_points)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - pdcp_static_error_corners (pdcp.static_error_ps)
     - ±30 ps
     - 0.9
     - 0.8
     - −2.3
     - −0.1
     - −0.9
     - −4.2
     - −3.6
   * - pdcp_error_low (pdcp.static_error_low_ps)
     - ±30 ps
     - 15.8
     - 6.2
     - 11.9
     - 5.5
     - 9.3
     - 3.5
     - 5.9
   * - pdcp_error_high (pdcp.static_error_high_ps)
     - ±30 ps
     - 2.8
     - −7.9
     - −4.2
     - −5.5
     - −4.4
     - −8.2
     - −4.0
   * - output_cycles (combiner.cycles_per_ref, duty 25 and 75 %)
     - 4
     - none (miss)
     - 4, 4
     - 4, 4
     - 4, 4
     - 4, 4
     - 4, 4
     - 4, 4
   * - divider_fmax (div2.fmax_mhz)
     - ≥ 720 MHz
     - 2500
     - 4000
     - 4000
     - 4000
     - 4000
     - 3500
     - 4000
   * - sampler_errors (phsamp.phsamp_errors)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - sampler_threshold_early, _late (phsamp.delta_early_ps, delta_late_ps)
     - 40 to 150 ps
     - 118, 118
     - 74, 74
     - 74, 74
     - 74, 74
     - 74, 74
     - 110, 110
     - 62, 62
   * - window_low_error (vwin.low_error_mv)
     - ≤ 50 mV
     - 19.4
     - 19.1
     - 20.1
     - 20.1
     - 20.1
     - 19.2
     - 21.0
   * - window_high_error (vwin.high_error_mv)
     - ≤ 50 mV
     - 15.1
     - 17.8
     - 19.0
     - 18.9
     - 19.0
     - 18.0
     - 19.9
   * - bias_start (rbias.start_ns)
     - ≤ 1000 ns
     - 1357 (miss)
     - 561
     - 684
     - 549
     - 615
     - 701
     - 534
   * - bias_wrong_points (rbias.wrong_points)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bias_settle (biasstep.settle_ns)
     - ≤ 20 ns
     - 116.1 (miss)
     - 109.2 (miss)
     - 78.6 (miss)
     - 56.5 (miss)
     - 66.3 (miss)
     - 93.7 (miss)
     - 51.3 (miss)

The misses of these runs:

- fout_low at ff_hot, 311.6 MHz: band 3 still ends short of 300 MHz at the bottom of the window, as on the earlier
  cells (315.2 MHz); the cause is the one given in section 4.
- band_overlap at ff_hot, 7.6 %: new with these cells. Bands 0 and 1 cover 723.6 to 1012.0 and 519.0 to 740.4 MHz, so
  they overlap by 16.8 MHz against a band 1 width of 221.4 MHz; at ff they cover 672.4 to 1062.1 and 480.2 to
  765.6 MHz, so each band narrows at 105 °C and 1.71 V. The cause was not analysed further; the starve device's higher
  overdrive at L 2 is the first suspect. The overlap lies above 600 MHz, outside the output range, and bands 1 to 3
  overlap by more than 10 % there, but the row holds every pair and the miss stands.
- output_cycles at ss_cold: no figure. To find the lock voltage at 150 MHz the combiner bench times the second
  wavefront from t0 to t8 at 0.4 and 0.6 vdd. Band 0 needs 1.245 V there, above the window, so the search moved to
  band 1, whose delay at 0.4 vdd is more than twice the period. The pulse former then dropped reference pulses (t0's
  second rise came at 23.1 ns instead of about 9 ns), the second t8 edge fell after the end of the 3.5-period run,
  and the failed measure b2 voided the run (its run log at ss_cold, duty 0.25). This is the bench's search, not a
  measured miss of the block: band 1 reaches D = T at 0.64 V, inside the window.
- bias_start at ss_cold, 1357 ns (1046 ns on the earlier cells): the start-up with vctrl at 0 is slower. Not analysed
  further; the vbn leg at 8 I, which puts twice that leg's gate area on the V-to-I amplifier's output, is the first
  suspect, beside the slewing amplifier found in section 4.
- bias_settle at every crossing, 56.5 to 116.1 ns, as at tt, ss and ff.

Each stands in the pending list. The comparator, divider, sampler, window and pattern figures hold with margin at
every crossing.

7. The band-3 capacitor at the crossings
========================================

The slow end and the band overlap at ff_hot were mended in the delay stage, as the note "vcdl: band 3 does not reach
300 MHz at ff, 105 °C" describes. Each stage, and the stage copy in inbuf, has a band-3 capacitor of about 35 fF
behind two series switches (b1 on the plate side, b0 below it), and the band steps were set again: CB0 is about
49 fF, CB1A and CB1B about 59 fF each and CF about 79 fF. The delay-line bench was made cheaper in the same work. It
guesses each point's period from the tuning curve, so that most points settle on their first run, its step limit is
D/320 and each run ends 1.7 periods after the timed launch. On the earlier cells (commit 88db885) it reads every band
edge of the earlier bench within 0.1 % at tt and ff.

The delay-line bench was run again on the schematic netlists of commit d3ffaaa on 21 December 2026, one point at a
time with ``signoff sim`` and ``--samples 0``. The crossings were run from ``benches/crossings.toml`` and tt and ss
from ``signoff/dll.toml``, each with ``--at temp=T --at vdd=V`` set to its own temperature and supply, because
``signoff sim`` otherwise also runs every corner at the point of the rows fout_low_ff_hot and band_overlap_ff_hot.
ff_hot has no run of its own. Its figures come from the run of those rows (ff at 105 °C and 1.71 V), which has the
settings of ff_hot. No other bench was run at the crossings on these cells.

The table gives the rows of the delay-line bench on these cells, with the figures of section 6 in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10 10

   * - Row (figure)
     - Limit
     - ss_cold
     - ff_hot
     - tt_rc_high
     - tt_rc_low
     - tt
     - ss
     - ff
   * - fout_low (vcdl.fout_low_mhz)
     - ≤ 300 MHz
     - 142.0 (153.3)
     - 290.6 (311.6)
     - 157.8 (170.5)
     - 268.8 (288.4)
     - 203.1 (218.7)
     - 159.7 (172.3)
     - 266.9 (286.6)
   * - fout_high (vcdl.fout_high_mhz)
     - ≥ 600 MHz
     - 604.4 (604.1)
     - 1012.2 (1012.0)
     - 665.5 (664.8)
     - 999.9 (1000.4)
     - 811.5 (811.3)
     - 622.0 (621.8)
     - 1062.4 (1062.1)
   * - band_overlap (vcdl.overlap_min_pct: the least output range shared by two adjacent bands, as a share of the
       narrower band's range, with each band's range taken over vctrl from 0.3·vdd + 50 mV to 0.7·vdd − 50 mV at the
       run's supply)
     - ≥ 10 %
     - 36.5 (31.7)
     - 13.2 (7.6)
     - 28.6 (23.3)
     - 29.5 (25.7)
     - 29.9 (24.9)
     - 18.3 (12.2)
     - 35.3 (32.7)
   * - line_pattern_spur (vcdl.pattern_spur_dbc)
     - ≤ −35 dBc
     - −48.0 (−49.2)
     - −40.3 (−40.6)
     - −48.4 (−48.8)
     - −46.4 (−47.0)
     - −46.5 (−47.9)
     - −48.3 (−48.3)
     - −46.5 (−48.3)
   * - line_points_settled (vcdl.unsettled_points)
     - 0
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0 (0)

Every figure is within its limit. fout_high, the top of band 0, moves by at most 0.1 % (604.4 MHz at ss_cold against
604.1), so it keeps the margin that it had. The band-3 capacitor lowers fout_low by about 7 % at every point,
and the least overlap grows everywhere. The smallest is 13.2 % at ff_hot, between bands 1 and 2, where bands 0 to 3
cover 723.6 to 1012.2, 530.4 to 755.7, 382.5 to 552.8 and 290.6 to 424.1 MHz.

The pattern spur reads up to 1.8 dB higher than in section 6. The new bench gives the same shift on the earlier cells
(−46.6 against −47.9 dBc at tt and −46.4 against −48.3 dBc at ff), so the shift follows where the pulse in flight sits
within the 0.5 % settling rule and does not come from the cells. The rise and fall split, which no row holds, reaches
10.5 % at ss_cold, 13.0 % at ff_hot and 10.1 % at tt_rc_low, against at most 6.5 % at tt, ss and ff (trailing edges
slower). Section 6 did not record it at the crossings.
