.. ============================================================================
.. pdcp_sweep.rst          comparator error under mismatch at every point
.. ============================================================================

==================================
pdcp mismatch sweep
==================================

1. Run
======

`make pdcp-sweep` runs the comparator bench (benches/pdcp.sp with the variable pdcp_sweep set, configuration
benches/pdcp_sweep.toml) on the schematic at tt with the 30 fixed-seed mismatch samples of the comparator rows. Each
sample now runs eleven points in separate transients: the four points that every CI sample runs, and seven more of
the band code and vctrl grid. The figures below come from the run of 22 December 2026 on the schematic of commit 4601409
and the bench with the sweep points of commit a8b6360, which had ten points. The loop's own lock point at 75 MHz and tt
(code 2 at 0.39 vdd) has since taken the place of code 3 at 0.5 vdd among the four CI points, and code 3 at 0.5 vdd
moved to the sweep as its eleventh point. The sweep has not been run with that plan. Its 30 samples took about 1 h 45 min on three cores of a shared
machine. Its CPU time was not recorded, and the nominal run at the end of it was stopped unfinished, so the table
holds the samples only.

2. Results
==========

The table gives each point's error over the 30 samples. A point is a lock point at a corner where the band's
reference range, extrapolated from the delay-line bench's range over 0.33 to 0.67 vdd at tt, ss and ff (commit
e6523bc), reaches the point's vctrl inside 75 to 150 MHz.

.. list-table::
   :header-rows: 1

   * - Point
     - Code
     - vctrl
     - Slopes
     - Lock point
     - Mean (ps)
     - σ (ps)
     - Mean ± 3σ (ps)
   * - mid, code 0 (CI)
     - 0
     - 0.5 vdd
     - 150 MHz
     - yes (ss)
     - −3.0
     - 5.8
     - −20.3 to 14.3
   * - mid, code 3 (CI when run, now point 10)
     - 3
     - 0.5 vdd
     - 75 MHz
     - yes (ff)
     - −3.0
     - 6.0
     - −21.0 to 14.9
   * - low (CI)
     - 1
     - 0.2 vdd
     - 75 MHz
     - yes (tt, ff)
     - −1.8
     - 8.2
     - −26.3 to 22.7
   * - high (CI)
     - 3
     - 0.8 vdd
     - 75 MHz
     - yes (tt, ff)
     - −3.9
     - 7.9
     - −27.5 to 19.7
   * - 4
     - 0
     - 0.2 vdd
     - 150 MHz
     - yes (about 90 to 145 MHz)
     - −2.5
     - 7.0
     - −23.4 to 18.5
   * - 5
     - 0
     - 0.8 vdd
     - 150 MHz
     - no (above 150 MHz)
     - −6.2
     - 7.7
     - −29.2 to 16.9
   * - 6
     - 1
     - 0.8 vdd
     - 150 MHz
     - yes (ss)
     - −5.5
     - 6.8
     - −25.8 to 14.7
   * - 7
     - 1
     - 0.8 vdd
     - 75 MHz
     - yes (ss)
     - −6.0
     - 6.5
     - −25.6 to 13.5
   * - 8
     - 2
     - 0.2 vdd
     - 75 MHz
     - at ff only, near 75 MHz
     - −2.6
     - 9.7
     - −31.8 to 26.5
   * - 9
     - 2
     - 0.8 vdd
     - 75 MHz
     - yes (tt, ss)
     - −5.2
     - 6.7
     - −25.3 to 14.8

3. Findings
===========

The window-edge points spread more than mid-window (σ 6.5 to 9.7 ps against 5.8 and 6.0 ps). The four CI points hold
the specification's ±30 ps at mean ± 3σ, and so do the other points except code 2 at 0.2 vdd, which reads −31.8 ps
on its low side. That point is a lock point only at ff near 75 MHz, after the loop has drifted from its lock at the
bottom of the window, but CI's samples do not run it, so it stands in signoff/pending (pdcp_sweep_code2_low) until the
samples run it or the spread there is reduced. Code 0 at 0.8 vdd lies above every reference frequency of band 0 and
holds −29.2 ps. Per sample, the worst point varies: the low point and code 2 at 0.2 vdd share the widest spread, and
the tap buffers' larger share at 75 MHz slopes shows in every 75 MHz point.
