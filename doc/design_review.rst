.. ============================================================================
.. design_review.rst       findings against the dll_x4 plan and their fixes
.. ============================================================================

=======================
dll_x4 design review
=======================

1. Findings on the plan
=======================

The plan was reviewed before any circuit existed, with only the requirements and the plan at hand. Each finding
below came with a failing case worked through the plan. The plan was changed for every one of them before design
started, and no limit was eased. The table lists the failing case, its severity, the fix and the run or test that
must show the fault gone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Extra comparator and sampler pins on t8 slow stage 8 by about 14 %; the loop forces D = T, so the rising
       output edges form a sawtooth (about -22 dBc) while the static error reads zero.
     - blocks spur, duty
     - Every tap t0 to t8 carries one stage input, one combiner input, one tap buffer and the same wire. The
       comparator, samplers and logic clock hang only on tap-buffer outputs, with equal loads on those of t0 and t8.
     - Loop bench spur_dbc (k = 1, 2, 3) and duty_pct; measurement tests with a sawtooth and a [0, a, 0, a] edge train.
       The loads are equal by construction. The k = 1 pattern that the first loop still showed came from the bias
       nodes (R17).
   * - R2
     - At 75 MHz the preset delay is below T/2, so level samplers read "late" in both orders and the search
       reports too_fast.
     - blocks lock time, logic
     - Acquisition decides from the window comparator and time-outs only.
     - Logic bench cases lock_75mhz_kmin to lock_150mhz_kmax (RTL in Icarus around the loop model); model bench lock_time_us from reset at 75 MHz.
   * - R3
     - A 100 ps phase step stays above the 80 ps sampler threshold for five cycles, so a short loss-of-lock rule
       relocks during the model-agreement run.
     - blocks model agreement
     - Loss of lock needs early or late in 32 consecutive cycles.
     - Logic bench cases phase_step_holds_lock_kmin and _kmax: a 100 ps step at K = 0.03 and 0.2 keeps lock.
   * - R4
     - Harmonic check from t2 and t6 levels depends on the reference duty and reads a 2T lock as locked.
     - degrades recovery
     - A latch set by edge 0 and cleared by edge 2, sampled by edges 3 and 5.
     - phsamp bench (duty 25, 50, 75 %; D = T, 2T, 3T), row sampler_errors.
   * - R5
     - A toggle of t0 sampled by pclk aliases when pclk is a fraction of the reference, and ref_lost fires again
       and again.
     - blocks lock
     - Request and acknowledge handshake; pclk range 10 to 100 MHz.
     - Logic bench case ref_monitor_no_alias: pclk at t0/2 and t0/4, exact and +-100 ppm, lock held for 10^5 pclk
       cycles, then a stop of t0 seen within 19 pclk cycles.
   * - R6
     - After a loss of reference the pump sinks until en falls, and a restart from a low vctrl ends in too_slow.
     - degrades relock
     - Acquisition always restarts from the full preset and keeps only the band.
     - Logic bench cases ref_lost_75mhz_pclk_100mhz, _25mhz and ref_lost_150mhz_pclk_100mhz, _25mhz: t0 stopped
       high and low for 1 us, relock at D = T with fail = 0 within 20 us. The model holds vctrl while t0 is
       stopped, so the recovery from a low vctrl is not run.
   * - R7
     - Slow tap edges into minimum flip-flop clock pins give 88 ps (3 sigma) of comparator error at 75 MHz.
     - blocks comparator error
     - Identical squaring tap buffers of about 7 um2 a device on both comparator inputs and on every tap.
     - pdcp bench, 30 mismatch samples. The 75 MHz slope case is not run yet.
   * - R8
     - A plain NMOS V-to-I has a third of its gain at 0.3 vdd at ss, so K drops to 0.013.
     - blocks loop gain, lock time
     - rbias forces vctrl across a kit resistor with an amplifier: I = I_floor + vctrl/R.
     - Loop bench prints Kv at the lock point; the model rows that print K at 0.2 to 0.8 vdd come with the model.
   * - R9
     - Random stage and combiner mismatch of 7 ps (1 sigma) gives a median spur of -35 dBc.
     - blocks spur on silicon
     - Stages, tap buffers and combiner inputs sized for about 2 ps (1 sigma).
     - combiner bench, 30 mismatch samples, tap pattern scaled to D = T. Missed: stage mismatch is about 5 ps
       (1 sigma), so the row is listed as pending.

2. Second review
================

A second reading of the plan and the specification found the cases below. Each was checked with the shortest
simulation that shows it, or is carried by a part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R10
     - rbias and vwin had an en port. Tied to the sequencer's en, reset would stop the bias, so the line and t0
       (the logic's own clock) stop and the part never starts.
     - blocks start-up
     - rbias and vwin have no en. The bias runs whenever the supply is there; only the comparator is gated.
     - The delay-line bench and the loop bench's line measurement run the line with en low.
   * - R11
     - Static error measured at the comparator pins hides the offset of the two tap buffers.
     - blocks static error
     - The comparator bench sets its offset at the tap-buffer inputs, and the loop bench measures at the taps.
     - pdcp bench; loop bench static_error_ps (static_error_pins_ps is printed beside it).
   * - R12
     - A sampler flip-flop whose setup time exceeds the sampling margin reads late in perfect lock, so lock is
       never declared, while every row passes.
     - blocks lock
     - phsamp margins include the flip-flop setup time; loop.locked also needs early, late, hm2, hm3, vc_lo and
       vc_hi low through the hold window.
     - phsamp bench rows sampler_errors and sampler_threshold_*; loop bench locked.
   * - R13
     - A relock that starts in the kept band can fail in that band and the next, and report too_slow.
     - degrades relock
     - After a failed try in a kept band the search restarts from band 0; too_slow only after a search from band 0.
     - Comes with relock after loss of reference, which the logic does not have yet.
   * - R14
     - Comparator error measured only at mid-window; the replica amplifier may cut off at 0.2 vdd.
     - blocks static error
     - The pump amplifiers have a wide input range; the pdcp bench measures at 0.2, 0.5 and 0.8 vdd.
     - pdcp bench static_error_low_ps and static_error_high_ps.
   * - R15
     - Range rows used the nominal window, while vwin's hysteresis and offset make the usable window smaller.
     - blocks range
     - The delay-line bench sweeps vctrl only over the worst-case usable window, 0.3 vdd + 50 mV to
       0.7 vdd - 50 mV.
     - vcdl bench rows; vwin bench rows window_low_error and window_high_error.

3. Review of the first loop
===========================

The first closed loop was run whole from a clean clone and its waveforms were read again. The cases below came from
those runs and from a reading of the changed plan against the measured facts. Each was fixed at its cause, and no
limit was eased. Where a row is still missed it stands in the pending list with its best figure and attempts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R16
     - At 25 % and 75 % reference duty the combiner bench gave one output cycle a period at tt and ss. A 25 %
       pulse lasts two stage delays in lock, the full swing time of a starved node, so it does not survive
       eight stages.
     - blocks output_cycles
     - inbuf forms the line's input pulse. The reference's rising edge sets a kit flip-flop and t2's tap buffer
       clears it, and a missing clear is taken by the next reference edge. The clear comes from t2 and not t4,
       because inbuf's copy stage already puts one stage delay before t0, and from t2 the clear still comes
       before the next set at D = 2T. The line carries about 3D/8 at any duty.
     - combiner bench cycles_per_ref at duty 25 and 75 %, each at 75 and 150 MHz with D = T, every corner
       (row output_cycles).
   * - R17
     - Loop spur of −26.5 dBc at tt. The rising output edges deviated by up to 22 ps with a pattern that moved
       with the corner. vbp and vbn carried every stage's ramp, with inbuf's copy and the t8 dummy switching
       at the same instants as stages 8 and 1, and the pump kicking pb and nb at the t0 instant.
     - blocks spur
     - inbuf's copy, the t8 dummy and the pump take their own mirror legs of rbias. vbp, vbn, pb and nb are
       decoupled with kit MIM capacitors, and the copy and dummy legs with kit MOS capacitors. The delay-line
       bench prints the sideband that its open-loop tap pattern would give once scaled to D = T.
     - delay-line bench row line_pattern_spur; rbias bench ripple_mv; loop bench row spur.
   * - R18
     - The comparator pins balanced 5.8 ps apart while the taps sat 20.2 ps apart. t0 came from inbuf's copy
       driven by a sharp edge and t8 from stage 8 driven by a starved one. The comparator bench drove both
       taps alike and could not see it.
     - blocks static_error
     - Every stage ends in a restoring inverter, so every stage input, t0's included, is driven by a sharp
       edge. The comparator bench drives t0 through inbuf and t8 through a stage driven by a stage, as the
       line does, and picks its edges by time.
     - loop bench row static_error; comparator bench rows pdcp_*.
   * - R19
     - 12 of 30 mismatch samples gave a spur above −35 dBc (worst −31.5 dBc). The stage delay spread by about
       5 ps (1σ) against the 2 ps sized for.
     - blocks spur_mismatch
     - The restoring inverter's inputs sense the starved node and are sized for about 2 mV (1σ). A rerun of
       the worst sample with one device group's mismatch removed at a time showed that the starve NMOS, the
       input switches and the combiner add up at taps 2 and 4, so no single device sets it. The NMOS starve
       device is now W 12 L 2 (0.27 % current spread instead of 0.57 %), with the vbn replica leg at 8 I to
       keep the vbn pole; every sample meets the row (worst −35.12 dBc).
     - combiner bench with 30 samples (row spur_mismatch); the loop, model, comparator-sample and
       crossings runs of these cells are named in the README.
   * - R20
     - rbias reached a false DC point at ss and tt, hidden by a .nodeset in the comparator bench, and the
       loop bench read a line delay of 7.10 ns where the delay-line bench gave 8.57 ns. The high-ohmic
       resistor's voltage coefficient allowed a solution far outside the rails.
     - blocks acquisition
     - The V-to-I resistor is a kit poly resistor with a small voltage coefficient. The .nodeset is removed.
       The loop bench's line measurement leaves a gap in the reference and pairs delays at that gap.
     - rbias bench rows bias_start and bias_wrong_points (supply ramp with vctrl at 0, 0.5 vdd, 0.8 vdd and
       vdd, and DC from three initial guesses).
   * - R21
     - The loop came within 25 ps of its final error in 15 cycles and then crept for 50 more. A Miller
       capacitor in rbias made the copied current overshoot and then settle with a 50 ns time constant.
     - degrades model_agreement and run time
     - The Miller capacitor is removed and every leg copies the amplifier's output directly. Two real poles
       near 25 MHz are left and no zero. What remains (the bias lag and the pump's memory under a held
       error) is measured at the lock point and carried in the model as two pole-zero pairs.
     - bias step bench (row bias_settle, listed as missed at 52 ns against 20 ns at tt); loop bench row
       model_agreement (5.4, 4.5 and 7.7 % at tt, ss and ff).
   * - R22
     - With inverting stages the output's high and low times were the two polarities' delays (295 and 239 ps
       at vctrl = vdd, tt), which would give 55 % duty.
     - degrades duty
     - The stages are non-inverting and the combiner takes both edges of each output pulse from rising tap
       edges, so the duty no longer follows the rise and fall split. The delay-line bench still prints the
       split.
     - delay-line bench split_min_pct and split_max_pct; loop bench row duty.
   * - R23
     - make test stopped at "No module named pytest" on a fresh machine, because only the CI script made the
       Python environment.
     - blocks the README commands
     - make builds its own environment (build/venv) for every command that needs Python.
     - make test and make run from a fresh clone with an empty HOME.
   * - R24
     - The whole CI run took 52 minutes, with the loop runs started after the comparator and combiner
       samples.
     - risks the CI limit
     - The loop rows come first in the limits, so signoff starts the loop runs first. The comparator's
       mismatch samples stop after the point that their row judges. The loop bench runs its model block
       runs beside the closed loop. The model bench, started among the last, runs its line points for 16
       periods, its band sweeps beside its pump and window runs, and its jitter runs beside its line step.
       The measured times are in the README.
     - a timed clean-clone CI run.
   * - R25
     - The CI script ran the sign-off on one configuration only, the loop bench repeated the pairing rule of
       the static-error measurement, and the combiner bench repeated one power expression three times.
     - minor
     - make test runs every configuration in signoff/. The measurement code returns its first paired edge.
       The combiner bench computes the three powers through one define.
     - make test; tests/test_measure.py.

4. Review of the second release
===============================

The second release was run whole from a clean clone and its loop waveforms were measured again apart from the
project's code. The cases below came from those runs and from a reading of the changed plan against the measured
facts. Each fix is named with the run that covers it; the runs are schematic runs through ``signoff sim`` on
21 December 2026 unless the row says otherwise. Rows that are still missed stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R26
     - The model gave K up to 0.217 at tt (band 3, 0.8 vdd) and 0.250 at ff (band 2, 0.26 vdd). The pump
       followed the stage current but not the band capacitance, so K roughly doubled from band 0 to band 3
       at the same vctrl.
     - blocks loop_gain_max
     - b0 and b1 switch units of pdcp's pump mirror. The reference leg into pbig is five equal units, two
       always on, one gated off by b0 and two by b1, so codes 0 to 3 carry 1, 0.8, 0.6 and 0.4 of the code-0
       current (0.80, 0.60 and 0.40 within 2 % at tt, ss and ff in a DC run). The units' gates are switched
       between nb and vss, so no switch carries mirror current. The switch sits in pdcp and not in rbias,
       because pb and nb also bias the idle buffer and the replica amplifier, whose bandwidth, slew and
       offset must not change with the band, and because rbias's own leg currents set how fast vbp and vbn
       settle. The replica source mirrors the same diode, so sourced and sunk currents stay equal in every
       code.
     - model bench rows loop_gain_min and loop_gain_max: K from 0.066 to 0.113 at tt, 0.058 to 0.107 at ss
       and 0.058 to 0.178 at ff (commit a0dfd68, with the delay line of R29).
   * - R27
     - A whole run cost 364 CPU-minutes (48.6 minutes on eight cores), so a two-core machine would need over
       three hours against CI's two.
     - blocks landing on a smaller machine
     - Each bench was made cheaper where a side-by-side run showed no figure move: the delay-line bench times
       each point from its tuning curve and runs at D/320 (about 2.5 CPU-minutes a corner instead of 8 to
       10), the comparator bench runs one transient a point, the model bench runs its four kicked cells in
       one transient, the rbias, phsamp and bias-step benches stop their runs sooner, and the combiner's duty
       runs count cycles at 100 points an output cycle. The README keeps a budget table by bench.
     - timed clean-clone CI runs, README section 5: 410.7 CPU-minutes and 53.1 minutes on d6ac489, then,
       with the model bench's line points from six launches on preset band plates, its cells kicked in the
       same periods, KLU and D/320 in the loop bench's line runs and the pump-mirror fault added, 265.1
       CPU-minutes and 37.4 minutes on 322417c. The 200 CPU-minute budget is not met yet (pending ci_budget).
   * - R28
     - The pump-mirror fault had release = true, because it repeats the model bench at every corner, so CI
       never showed that loop_gain_min catches it.
     - degrades fault coverage
     - The fault runs in every CI run. The model bench's line points and kicked run were made cheaper (22 to
       31 CPU-minutes a corner against 37 to 47), and the model takes a measured pump table with a local rise,
       which the thinned mirror gives at ff, instead of stopping.
     - patched copies, model bench: k_min 0.0184 at tt and 0.0159 at ss (commit 5771a78), 0.0160 at ff
       (commit c4b7d89), against 0.03; the faults check of the clean-clone CI run (README section 5).
   * - R29
     - At ff, 105 °C and 1.71 V the slowest band reached only 311.6 MHz and bands 0 and 1 overlapped by
       7.6 %, so a 75 MHz reference could not lock at a point inside the specification's ranges.
     - blocks lock at a legal operating point
     - Each stage and inbuf's copy stage carry a band-3 capacitor (CB3) switched through two series NMOS
       devices, gated by b1 on the plate side and by b0, so bands 0 to 2 see only a floating plate. CB0 and
       CB1 were trimmed so that each band reaches above the slow end of the band before it, and CF so that
       band 0 keeps its delay. The case is kept as own rows.
     - delay-line bench rows fout_low_ff_hot (290.6 MHz) and band_overlap_ff_hot (13.2 %) at ff with 105 °C
       and 1.71 V, and the crossings of "dll_x4 at the corner crossings", section 7.
   * - R30
     - At 150 MHz every corner locks in band 0, so bands 1 to 3 and the pump's band step never ran in the
       closed transistor loop.
     - degrades coverage
     - The loop bench takes its reference frequency from DLL_FREF_MHZ, and ``make loop75`` runs it at 75 MHz,
       outside CI.
     - make loop75 at tt: lock in band 2 at 0.736 V, static error 18.4 ps, settling 14.7 cycles on
       transistors against 21.6 in the model (commit d43557f). See R32.
   * - R31
     - The listed levers could not reach the budget: the model fault repeats the model bench three times and
       the drawn comparator adds 33 extracted runs.
     - blocks the budget
     - The budget table charges every fault with its bench at every corner and the drawn comparator with its
       33 runs, as estimates beside the measured benches.
     - README section 5.
   * - R32
     - The stepped pump as first written could not be built or checked: powers of 0.8 are not whole units,
       pb and nb would lose the bias of the idle buffer and the replica amplifier, no bench set a band code
       on the pump, and the model would have assumed the ratio.
     - degrades k rows, pdcp_static_error
     - Whole units, switched in pdcp only (R26). The comparator bench runs code 0 with 150 MHz slopes and
       code 3 with 75 MHz slopes at every corner, mismatch samples included. The model bench measures the
       pump charge of every code at 0.2, 0.5 and 0.8 vdd and takes each band's own table. At 75 MHz the
       model settles 53 % slower than the transistors (failure note "Loop model: the 100 ps step at 75 MHz
       settled 53 % slower than on transistors with the stepped pump"), so the model's agreement at the slow
       end is not met yet.
     - comparator bench; model bench rows; make loop75. Pending model_75mhz.
   * - R33
     - The model was compared with the transistors only at 150 MHz in band 0, where the bias lag does
       little.
     - degrades model_agreement at the slow end
     - The 100 ps step at 75 MHz on transistors at tt (R30), recorded beside the model's. The model's line,
       capacitor and pump strength agree with the loop's own cycles within 5 %. The difference comes from
       where the pump balances in the loop (−18.6 ps at rest, near −8 ps for tens of cycles after a step of
       either sign, against −2 ps in the pump run), which no block run measures. The bias pole-zero pair and
       the pump charge at code 2 were ruled out. The model is not corrected.
     - make loop75 at tt on commit 10bdb45: 14.6 cycles on transistors, 22.3 in the model (52.6 %).
       Pending model_75mhz.
   * - R34
     - A cheaper comparator sample must not drop its worst case: the tap buffers' share of the error is about
       twice as large at 75 MHz slopes, and the lowest pump code has the least current.
     - degrades pdcp_static_error
     - Every sample runs code 0 at 150 MHz and code 3 at 75 MHz, and static_error_ps is the worse of the
       two. The full sweep of 0.2 and 0.8 vdd under mismatch, outside CI, comes with the comparator's
       repairs before it is drawn.
     - comparator bench with 30 samples at tt: mean −1.6 ps, σ 9.0 ps, 3σ band −28.5 to +25.4 ps (commit
       a0dfd68). Pending pdcp_low_mismatch.
   * - R35
     - The budget was claimed before the work that it must hold (the drawn comparator, three more faults,
       the flow and the RTL in the loop).
     - degrades the budget
     - The budget table lists those items as estimates, and each later change measures the whole run again.
     - timed clean-clone CI run at every release.

5. The comparator before and after drawing
==========================================

The comparator was repaired where the review of the second release (M5, M6, P4) and the third issue's plan found it
short, then drawn in Magic and extracted. The cases below name the run that covers each fix. Schematic runs are
``signoff sim`` runs of 22 December 2026; extracted runs simulate the capacitance-only extraction of the drawn pdcp
with every other cell from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R36
     - At the ends of the tracking range one steering-switch pair runs in saturation (MN30 to MN33 at 0.8 vdd,
       MP30 to MP33 at 0.2 vdd), so its threshold mismatch moves the mirror drain behind it and the pump
       current. 30 samples at tt read −30.2 to +30.7 ps at code 1, 0.2 vdd, and −42.2 to +29.8 ps at code 3,
       0.8 vdd (mean ± 3σ), while only mid-window had a mismatch row.
     - blocks static error at the window ends
     - Cascodes MP44 and MN44 between the pump mirrors and their switches, MP45 and MN45 on the replica,
       biased by two weak-diode legs from pb and nb. Own rows pdcp_mismatch_low and pdcp_mismatch_high hold
       both ends to ±30 ps at mean ± 3σ over 30 samples (failure note "pdcp: mismatch spread at the ends of the
       tracking range").
     - Comparator bench, commit 55515d1, tt, 30 samples, schematic: −21.6 to +15.4 ps at mid-window,
       −26.3 to +22.7 at 0.2 vdd, −27.5 to +19.7 at 0.8 vdd. MP41 leaves saturation at 0.8 vdd in codes 0 and 1
       (pending pdcp_mirror_headroom).
   * - R37
     - A cheaper sample must not drop its worst case (P4): the tap buffers weigh twice as much at 75 MHz
       slopes, the lowest pump code has the least current, and the window ends spread more than mid-window.
     - degrades pdcp_static_error
     - Every corner run and every sample runs four points in separate transients: code 0 at 0.5 vdd with
       150 MHz slopes, code 3 at 0.5 vdd with 75 MHz slopes, code 1 at 0.2 vdd and code 3 at 0.8 vdd, both with
       75 MHz slopes. A sweep of ten points under the same 30 samples (make pdcp-sweep, outside CI, doc/pdcp_sweep.rst)
       shows the window ends spreading most; of its points only code 2 at 0.2 vdd, a lock point only at ff,
       reads wider than the four that CI runs (pending pdcp_sweep_code2_low).
     - make pdcp-sweep, schematic, commit a8b6360, tt, 30 samples: −20.3 to 14.3 and −21.0 to 14.9 ps at mid-window, −26.3 to 22.7 at code 1 and 0.2 vdd, −27.5 to 19.7 at code 3 and 0.8 vdd, −31.8 to 26.5 at code 2 and 0.2 vdd.
   * - R38
     - The loop's taps balanced at −4.9, −7.3 and −11.8 ps (tt, ss, ff) where the comparator bench read a few
       ps (M5). The loop deck ran at ngspice's default relative tolerance of 1e-3, the comparator bench at 1e-4,
       and at ss the hold window was not settled after 55 cycles.
     - degrades static_error margin, spur at ff
     - The loop settles for 100 cycles, and the last 35, the hold window and the step run at 1e-4 (the paused
       transient takes the new tolerance); the floating band plates start at their periodic level (failure
       notes "Loop bench: the ff static error was mostly the solver's" and "Loop bench: the ss hold window was
       read before the loop had settled"). The remaining 1 to 2 ps between loop and bench come from t8's slower edge in the line
       (pending loop_tap_edge_skew).
     - Loop bench, commit 370cd1b, schematic comparator: 3.56, 5.56 and 5.36 ps, spur −55.9, −56.2 and
       −51.3 dBc at tt, ss and ff. The loop has since run with the extracted comparator in CI (T1 in
       section 6).
   * - R39
     - The README said the UP and DN paths have the same gates and loads, but the UP overlap latch is a NOR and
       the DN one a NAND, with a PMOS switch on UP and an NMOS one on DN (M6).
     - minor (claims)
     - The README states what is matched (flip-flops, reset, phase splitters, tap buffers, the drawn mirror
       image of the front end) and what is complementary (latches, switches, mirrors, cascodes), and the
       comparator bench prints the UP and DN pulse widths at zero pin error.
     - Comparator bench, commit 55515d1, schematic, UP/DN widths at code 0: 233.7/235.1 ps at tt,
       301.2/302.4 at ss, 186.2/188.0 at ff (code 3 within 0.2 ps of these).
   * - R40
     - On the first drawn pdcp the extracted error sat 15 to 19 ps above the schematic's at mid-window: the
       four switch inputs rose about 100 µm side by side over the pump, about 30 fF each, and the UP and DN
       latches, being complementary, slow down by different amounts under equal wiring.
     - blocks pdcp_static_error on the extraction
     - Switch rows at the top of the pump under the front end, cascodes MP44 and MN44 beside their switches,
       vctrl kept clear of other risers (failure notes "pdcp layout: wiring on the switch inputs shifted the
       extracted static error" and "pdcp pump layout: long switch-gate lines and a vctrl riser beside pbig
       moved the static error").
     - Comparator bench on the extraction, tt, no mismatch: 15.9 and 16.6 ps at mid-window on the layout of
       beda4e5, −1.73 and −3.39 ps on 08d270b; 0.8 vdd still −11.4 ps against −2.7 on the schematic.
       The first 8 of the 30 samples at tt spread with σ 11.9 ps against about 6 on the schematic, so the row was
       expected to miss on the extraction, as it did (Q3 in section 6).

6. Review of the third release
==============================

The third release was run whole from a clean clone and its netlists, benches and layout scripts were read apart from
the project's own code. The findings below are those of that review that this release fixes. They are numbered as
the review numbered them, T for findings from its runs and Q for those of the reviewer of the changed plan. Findings
T4, T5, T6, T8, Q4 and Q5 concern the comparator on its extraction, the model at the slow end and the logic bench's
parameters. What was measured on the first five since is in section 7; Q5 stays open (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - No figure of the sign-off came from the drawing. CI ran signoff/pdcp.toml with only its layout checks and
       faults, and signoff/dll.toml gave pdcp no layout key, so the comparator, model and loop runs all
       simulated the schematic, and the loop had never run with the drawn comparator.
     - blocks the lock row on the extracted comparator
     - pdcp's layout key in signoff/dll.toml, so that every comparator, model and loop run simulates the
       extraction; both configurations run whole in CI.
     - Clean-clone CI run of commit 39619cc on the extraction: locked at tt, ss and ff with 2.40, 0.73 and 6.76 ps,
       −54.5, −48.4 and −48.2 dBc, model agreement 8.9, 0.0 and 3.5 %.
   * - T2
     - The comparator's samples would have run twice: the locked files of both configurations held the same
       30-sample row, so with the layout key both would simulate 30 extracted samples.
     - degrades the budget
     - The 30-sample row is held in signoff/pdcp.limits.toml alone. The project's sampled window-end rows
       pdcp_mismatch_low and pdcp_mismatch_high moved to signoff/pdcp.toml, so signoff/dll.toml runs the comparator
       bench at the three corners alone.
     - Clean-clone CI run of commit 39619cc: 30 samples once, in signoff/pdcp.toml, and three comparator runs in
       signoff/dll.toml.
   * - T3
     - The drawn block's row was charged 93 runs (30 samples at each corner). A row with samples runs them at tt
       alone, so the row is 3 corner runs and 30 samples, 33 runs.
     - degrades planning
     - The budget table charges the runs that were made. In the CI run of commit 39619cc, where every row of
       signoff/pdcp.toml has samples, signoff ran the 30 samples at tt and no run at the nominal corners, so the
       row cost 30 runs.
     - README section 5, budget table (30 runs, 133.2 minutes).
   * - T7
     - The run would not fit once the drawing is in: 74 minutes and 472 CPU-minutes on the schematic, the faults
       24 minutes of it, up to 14 ngspice processes on 8 cores, and every pdcp run slower on the extraction.
     - blocks landing
     - Each sample runs once (T2). Each circuit fault aims at a copy of its locked row held at tt alone
       (loop_gain_min_tt, pdcp_static_error_tt), so that it reruns one corner of its bench. The two
       configurations run side by side, their -j adding up to the machine's cores, and the model and loop benches
       run their decks one at a time under CI (DLLX4_WORKERS), so that no more ngspice processes run than cores.
     - Clean-clone CI run of commit 39619cc: 77.9 minutes and 427.0 CPU-minutes on 8 cores, both
       configurations SIGNOFF OPEN, four faults caught. The 60-minute aim and 200 CPU-minutes stay open (pending
       ci_budget).
   * - Q1
     - The pump's layout script drew the bias-mirror row as a fixed 34-finger row with its gates wired by finger
       number, so the pump-mirror fault changed the schematic but not the drawing. With the layout key its copy
       failed the LVS match (MN40 W=2 in the schematic and W=8 in the layout).
     - blocks a fault of the specification
     - The pump's rows take their finger counts, sizes and nets from the netlist, as the front end's do (failure
       note "pdcp pump layout: the bias-mirror row kept its fingers when the schematic thinned the mirror").
     - Patched copy of commit 6937825: DRC clean, LVS matched, model bench on its extraction k_min = 0.0132 at tt
       against 0.03. The faults group of the CI run of commit 39619cc read the same k_min and caught the fault.
   * - Q2
     - With the samples run once the review estimated about 555 CPU-minutes and 85 to 90 minutes here, against
       CI's 120 minutes.
     - blocks landing
     - The levers of T7, and KLU on the model bench's pump and line decks (0.80 to 0.88 of a pump session's CPU
       time, figures within 0.02 %). Shorter pump transients moved Icp by 3 to 10 % and were dropped (failure note
       "Model bench: the pump runs could not be shortened"). The ff loop's 35.0 minutes are listed in
       signoff/pending (loop_corner_time).
     - Clean-clone CI run of commit 39619cc: 77.9 minutes against the 80-minute bound.
   * - Q3
     - The extracted row judged mid-window alone (pdcp_mid_window), while the extraction departs most at 0.8 vdd
       (−11.4 ps at tt, −14.2 at ss), and the sampled window-end rows stayed on the schematic.
     - blocks the comparator rows on the extraction
     - pdcp_mid_window is gone. Every corner run and sample runs four points: code 0 at 0.5 vdd with 150 MHz slopes,
       the loop's own 75 MHz lock point at tt (code 2 at 0.39 vdd), which replaced code 3 at 0.5 vdd (a lock
       point at ff alone), and the window ends (code 1 at 0.2 vdd, code 3 at 0.8 vdd). The window-end rows run
       under the same 30 samples on the extraction.
     - Comparator bench on the extraction at tt (``signoff sim``, commit 5fd3053): −1.84 and −2.44 ps at code 0
       and code 2, 1.80 ps at 0.2 vdd, −11.59 ps at 0.8 vdd. The 30 samples in signoff/pdcp.toml read −47.1 to
       44.0, −43.4 to 52.3 and −53.4 to 27.5 ps (mean ± 3σ), so the three sampled rows miss on the extraction and
       stand in signoff/pending (failure note "pdcp: the extracted comparator spreads about twice as wide as its
       schematic under mismatch").

7. The comparator on its extraction, continued
==============================================

Findings T4, T5, T6, T8 and Q4 of the review of the third release were worked on after it. Their repairs were built
and measured on the extraction (commit f999204). Its CI run was stopped before it ended, and the repaired comparator
raised the pump's charge gain by about 65 % at tt, so the repairs are not in this release. The table
gives what was measured. Every run simulates the capacitance-only extraction of pdcp at tt unless it names a corner
or the schematic. The comparator bench's four points are code 0 at 0.5 vdd (150 MHz), code 2 at 0.39 vdd, code 1 at
0.2 vdd and code 3 at 0.8 vdd (75 MHz).

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T4
     - The wiring of the reset loop nearly doubles the UP and DN overlap on the extraction (432.1 and 435.0 ps at
       zero error against 233.7 and 235.1 ps on the schematic), and the 30 extracted samples spread with σ 13.5 to
       15.9 ps.
     - blocks pdcp_static_error and the window-end rows on the extraction
     - Open. Tried: the reset loop (MN3, MP4, MN10, the reset gate MP11 to MN14, MP15) two to three times wider,
       the overlap latches' turn-on devices twice as wide and the phase splitters balanced on the extraction (UP
       5.5/2.75 µm, DN 8/4 µm). Wider track pitches, folded fingers, twin turn-off stacks and seven switch widths
       did not close the window-end spread (failure notes "pdcp: the reset loop sized alone left the switch drivers
       behind the shorter overlap" and "pdcp: the window ends still move apart under the switch-input wiring").
     - Comparator bench on the repaired extraction: UP and DN pulses of 235.4 and 222.3 ps, the four points 3.11,
       9.39, 10.31 and −12.51 ps, no dead zone from −20 to +20 ps (benches/dev/pdcp_overlap.sp). 30 samples: −18.9
       to 33.0 ps (σ 8.7), −16.4 to 34.6 ps at 0.2 vdd and −36.6 to 9.9 ps at 0.8 vdd, so the rows would still
       miss. Not in this release (failure note "pdcp: the repaired comparator's CI run was stopped, and its pump gain
       rose").
   * - T5
     - MP41 leaves saturation at 0.8 vdd at code 1, a lock point, and no row holds the margin.
     - degrades static error and mismatch at the window top
     - Open. Tried: up cascodes MP44 and MP45 at W 64 (from 16), a bench figure of the least Vds − Vdsat of MP41,
       MP42, MN41 and MN42 read through probes of each mirror's size, and an own row (failure note "pdcp: the up
       mirror left saturation at the top of the tracking range"). The idle node's lag after preset was tried three
       ways and not fixed (pending pdcp_idle_slew).
     - Least margin 58.6, 30.3 and 79.6 mV on the extraction at tt, ss and ff, 54.8, 21.1 and 84.8 mV on the
       schematic; the 0.8 vdd point moved by −6 to −8 ps. Not in this release.
   * - T6
     - The README's 75 MHz figures came from commit 10bdb45, and the model settled the 100 ps step at 75 MHz a third
       slower than the transistors.
     - degrades model agreement at the slow end
     - The README's figures now come from make loop75 on the extraction. The model bench reads the pump table's
       zero-error charge while the pump's charge still rings after the table's 200 ps pair; taken from the warm-up
       events, with Icp and K unchanged, it closes most of the gap, but that change is not in this release (failure
       note "Loop model: the pump's rest was read while its memory still rang, at code 2 and 75 MHz").
     - make loop75 on commit dc00924 (50.2 minutes): 1.72 ps at the taps, 2.27 ps at the pins, −59.8 dBc, 19.89
       cycles against the model's 23.05 (15.9 %). Replayed with the warm-up charge, 21.61 cycles (8.7 %) and 9.1 %
       at 150 MHz.
   * - T8
     - The symmetry claim must follow the drawing: the complementary latches slow by different amounts under equal
       wiring.
     - minor (claims)
     - Open with T4. The README's comparator section gives the extracted pulse widths of this release beside the
       schematic's.
     - README section 9.4: 432.1/435.0, 557.1/560.1 and 344.9/347.8 ps extracted at tt, ss and ff against
       233.7/235.1, 301.2/302.4 and 186.2/188.0 ps on the schematic.
   * - Q4
     - Had the loop added a slow-end term at 75 MHz, the comparator bench, once it saw it, would have put mean − 3σ
       past −30 ps, and the plan's budgets had no slow-end line.
     - degrades pdcp_static_error at the slow end
     - The loop at 75 MHz was run on the extraction and compared with the comparator bench at the same point. The
       σ ≤ 7 ps budget on the extraction is not met (T4).
     - make loop75 on commit dc00924: the loop adds 0.72 ps at the taps (4.71 ps at the pins) to the comparator
       bench's −2.44 ps at code 2 and 75 MHz, and −0.56 ps (2.00 ps at the pins) to code 0's −1.84 ps at 150 MHz
       (CI run of 39619cc). Both ends hold the 5 ps budget at the taps.
