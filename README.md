# dll_x4

dll_x4 is a DLL-based ×4 clock multiplier, delivered as hard IP in SKY130 (sky130A, 1.8 V devices) for the fabric
clock of a network-on-chip switch die. A 75 to 150 MHz reference sets a pulse of about 3/8 of a period, which a voltage-controlled delay
line of eight current-starved, non-inverting stages delays, and the loop makes the line's delay equal to one reference
period. An edge combiner turns the eight rising tap edges into four output cycles a period, so a 300 to 600 MHz clock
leaves into a 0.5 pF fabric load, whatever the reference duty. A TSPC divider gives the
divide-by-two logic clock. Supply is 1.8 V ±5 % and the temperature range is −40 to 105 °C.

The loop is set apart by its symmetric charge-pump phase comparator (pdcp). Its UP and DN paths have the same gates
and loads, its two inputs come through identical squaring tap buffers, and the pump steers currents that always
flow, either to vctrl or to an idle node held at vctrl by a buffer, with a replica amplifier that equalises the
sourced and sunk currents. The in-lock error, which sets the reference spur of a DLL synthesizer, then stays small
without trim. The control logic dll_ctrl presets the line, searches the four delay bands, declares lock and loss of
lock, and holds a small APB register block.

## 1. Block diagram

```
 ref_in -> inbuf -t0-> st1 -t1-> st2 -t2-> ... -> st8 -t8-> dummy stage + dummy combiner
            ^     |      |         |                 |
            |   tapbuf tapbuf    tapbuf   ...      tapbuf        (one tapbuf on every tap t0..t8)
            +-- clear from t2's tapbuf               |
                  +-> pdcp ref        pdcp fb <------+            vctrl -> rbias -> vbp, vbn (stages), vbpi, vbni (inbuf)
                  |   en -> pump -> vctrl -+-- loopcap (MIM,                   vbpd, vbnd (dummy), pb, nb (pump)
                  |                        |   preset to vdd)
                  |                        +-- vwin -> vc_lo, vc_hi
                  +-> fanout buffer -> lclk (logic clock; a dummy buffer on t8's tapbuf)
   t0..t7 -> combiner -> outbuf -> clk_out (0.5 pF);  combiner -> div2 -> clk_div2
   tapbuf(t0, t2, t3, t5, t8) -> phsamp -> early, late, hm2, hm3
   dll_ctrl (clock lclk, APB on pclk) -> b0, b1, preset, en, locked, fail
```

## 2. Results

Every figure below is from ngspice on the schematic netlists (no layout is drawn yet) through `signoff`, on
21 December 2026, unless its row says otherwise. The delay-line and comparator figures come from `signoff sim` runs
of the vcdl and pdcp benches at each corner, the combiner figures from one at tt, ss and ff, and the loop figures from
the loop bench at each corner (`signoff sim signoff/dll.toml loop --corner C`), and the phsamp, div2, vwin, rbias and
biasstep figures from one run of those benches at tt, ss and ff, all on the circuits of this release.
The model figures come from the model bench's block measurements at each corner, with the model's figures computed from
the parameters that those runs saved, by the bench's own functions, after the runs stopped at the jitter step on a
node name that was then corrected. A row that is missed stands in `signoff/pending` with its reason.

| Row | Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| lock_typical, lock | loop.locked | 1 | 1 | 1 | 1 | met |
| static_error | loop.static_error_ps | ≤ 20 ps | 7.0 | 6.5 | 10.6 | met |
| static_error_stretch | loop.static_error_ps | ≤ 8 ps at tt | 7.0 | | | met |
| spur | loop.spur_dbc | ≤ −35 dBc | −47.8 | −47.3 | −42.1 | met |
| duty | loop.duty_pct | 45 to 55 % | 52.2 | 53.7 | 51.6 | met |
| power | loop.power_mw | ≤ 6 mW at tt | 4.35 | (4.07) | (5.29) | met |
| power_stretch | loop.power_mw | ≤ 4 mW at tt | 4.35 | | | missed |
| model_agreement | loop.step_mismatch_pct | ≤ 20 % | not printed | | | open |
| fout_low | vcdl.fout_low_mhz | ≤ 300 MHz | 223.0 | 176.5 | 291.4 | met |
| fout_high | vcdl.fout_high_mhz | ≥ 600 MHz | 809.1 | 634.1 | 1051.3 | met |
| band_overlap | vcdl.overlap_min_pct | ≥ 10 % | 23.6 | 15.4 | 30.4 | met |
| line_pattern_spur | vcdl.pattern_spur_dbc | ≤ −35 dBc | −35.9 | −39.0 | −38.6 | met |
| pdcp_static_error_corners | pdcp.static_error_ps | ±30 ps | 3.6 | −0.9 | −1.7 | met |
| pdcp_error_low, _high | pdcp.static_error_low_ps (75 MHz), _high_ps, at 0.2 and 0.8 vdd | ±30 ps | 18.6, −3.4 | 13.7, −7.2 | 11.0, −3.4 | met |
| pdcp_static_error | pdcp.static_error_ps, 30 samples, mean ± 3σ | ±30 ps | first 8 samples: mean 1.1, σ 6.2 | | | judged in CI |
| output_cycles | combiner.cycles_per_ref, duty 25 and 75 %, 75 and 150 MHz | 4 | 4, 4 | 4, 4 | 4, 4 | met |
| spur_mismatch | combiner.spur_dbc, 30 samples | ≤ −35 dBc each | worst −32.6 (8 of 30 above), earlier rbias | | | missed |
| divider_fmax | div2.fmax_mhz | ≥ 720 MHz | 4000 | 3500 | 4000 | met (top of the sweep) |
| loop_gain_min | model.k_min | ≥ 0.03 | 0.067 | 0.048 | 0.088 | met |
| loop_gain_max | model.k_max | ≤ 0.2 | 0.269 | 0.183 | 0.324 | missed |
| jitter | model.jitter_ps, estimate | ≤ 12 ps rms | 2.05 | 1.81 | 1.94 | met |
| lock_time | model.lock_time_us, 75 MHz | ≤ 20 µs | 1.91 | 1.67 | 2.05 | met |
| logic_bench, logic_reset | logic.failed_cases, logic.unknown_outputs (RTL in Icarus) | 0, 0 | 2, 0 | | | missed, met |
| sampler_errors | phsamp.phsamp_errors | 0 | 0 | 0 | 0 | met |
| sampler_threshold_early, _late | phsamp.delta_early_ps, delta_late_ps | 40 to 150 ps | 74, 74 | 110, 110 | 62, 62 | met |
| window_low_error, _high_error | vwin.low_error_mv, high_error_mv | ≤ 50 mV | 20.1, 19.0 | 19.2, 18.0 | 21.0, 19.9 | met |
| bias_start | rbias.start_ns | ≤ 1000 ns | 486 | 560 | 421 | met |
| bias_wrong_points | rbias.wrong_points | 0 | 0 | 0 | 0 | met |
| bias_settle | biasstep.settle_ns | ≤ 20 ns | 52.3 | 70.1 | 40.9 | missed |

The power at ss and ff is printed but only held at tt. The output duty no longer follows the stages' rise and fall
split, because every output edge comes from a rising tap edge. The delay-line bench still prints the split, −4.3 to
−0.9 % at tt, −3.5 to −1.1 % at ss and −4.4 to −0.9 % at ff (trailing edges faster). Without mismatch the combiner
bench's tap pattern gives a spur of −42.2 dBc at tt, −46.4 at ss and −43.7 at ff, at 150 MHz.

At tt the closed loop starts 137 ps from lock (line too fast) and settles as a first-order loop with no creep. The 100 ps
step settles from 90 % to 10 % in 23.3 cycles at tt and 33.2 at ss, so the loop gain is about 0.09 and 0.065 a
cycle. The comparator pins balance 5.2 ps apart at tt while the taps sit 7.0 ps apart. The loop runs took 30, 28 and
39 minutes at tt, ss and ff on a machine running about ten other simulations.

The model puts the loop gain at the 150 MHz lock point at 0.088 at tt, 0.048 at ss and 0.108 at ff, from a pump
current of 66, 53 and 78 µA into 3.7, 4.1 and 3.4 pF on vctrl. Its 100 ps step settles in 25.2, 45.7 and 18.7
cycles, against 23.3, 33.2 and 19.6 on transistors, so the two agree within 8 % at tt and 5 % at ff but differ by 38 %
at ss. No run yet makes both, so the model_agreement row is open. The model's in-lock error, from the pump's measured
offset alone, is 3.5, 5.4 and 8.6 ps, a spur of −52.6, −48.9 and −44.8 dBc. The jitter estimate is dominated by the
stages.

![Tuning curves](doc/plots/tuning.png)

![Lock transient at tt](doc/plots/lock_transient_tt.png)

## 3. Ports

The analog core `dll_core` (spice/dll_core.sp) has the ports below. The control logic dll_ctrl (rtl/dll_ctrl.sv, with
its ports and registers in rtl/README.md) drives band, preset and en in the product. The transistor benches still
drive those pins through kit buffer cells.

| Port | Direction | Function |
|---|---|---|
| ref_in | in | Reference clock, 75 to 150 MHz |
| b0, b1 | in | Band code, 0 is the fastest band |
| preset | in | High holds vctrl at vdd (minimum delay) |
| en | in | Comparator enable; low holds both comparator flip-flops reset |
| clk_out | out | 300 to 600 MHz output into 0.5 pF |
| clk_div2 | out | Divide-by-two logic clock into 0.1 pF |
| lclk | out | Logic clock from t0's tap buffer |
| early, late | out | t8 leads or lags t0 by more than about 80 ps |
| hm2, hm3 | out | Harmonic-lock flags, (0, 0) in a true lock |
| vc_lo, vc_hi | out | vctrl below 0.3·vdd or above 0.7·vdd |
| vctrl | analog | Control voltage, brought out for observation |
| vdd, vss | supply | 1.8 V ±5 % |

## 4. Sign-off

The project is signed off by `signoff`, a tool that the project needs and that this machine provides (`signoff help`).
It runs the benches of `signoff/dll.toml` at the typical, slow and fast corners, with fixed-seed mismatch where a row
asks for it, and holds each figure to the specification's limits in `signoff/dll.limits.toml`, a copy of the locked
file. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`, with its reason, and the part is not released while a row stands there.
`signoff/pdcp.limits.toml` is the locked row for the drawn comparator, which has no configuration of its own until the
comparator is drawn.

The planted faults are patches under tests/faults/ that signoff applies to a copy. The logic fault (a lock declared
after 31 clean cycles) must fail logic_bench in every run. The circuit fault (the pump mirror copying one to one, so
that K falls to about a quarter) must fail loop_gain_min, and runs only with `--release`, because it repeats the
model bench at every corner.

## 5. Use

Every command sets up its own Python environment (build/venv) from `requirements.txt`, so `make run` and `make test`
work on a fresh machine of this kind by themselves. `.ci/run` also installs the Debian packages, builds every netlist
from its xschem schematic and calls `make test`.

| Command | What it does |
|---|---|
| `make run` | The delay line, the model and the closed loop on transistors at typical, their figures, and the plots in doc/plots/ |
| `make test` | pytest on the measurement code and the model, then `signoff run` whole on every configuration in signoff/, then the pending list |
| `make sim BENCH=vcdl CORNER=ss` | One bench at one corner |
| `make logic`, `make logic-synth` | The logic bench (cocotb on Icarus around the loop model), and a Yosys synthesis check of dll_ctrl |
| `make crossings` | Each block's shortest bench at the corner crossings (outside CI) |
| `make dev` | The development loop on behavioural stand-ins (outside sign-off) |
| `bash .ci/run` | Installs, builds and runs `make test`, as CI does |

A whole `.ci/run` on a clean clone of commit 2e499e9 took 57 minutes on this 8-core machine on 21 December 2026,
over the 45 minutes aimed at; its loop corners took 12.8, 12.5 and 17.8 minutes. It ended SIGNOFF FAIL on two logic
cases that the pending list now holds.

Python packages come from `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb). ngspice 45, xschem, Icarus
Verilog, Yosys, the sky130A kit and `signoff` come with the machine.

## 6. Files

| Path | Contents |
|---|---|
| xschem/ | One schematic a leaf cell, with the reason for each size beside the device |
| spice/vcdl.sp, spice/dll_core.sp | Hand-written levels above the leaf cells, with estimated wire loads (cw_*) |
| rtl/ | dll_ctrl in SystemVerilog, with its ports and registers |
| benches/ | ngspice decks of the block benches, the model, loop and logic bench scripts, the crossings configuration, and the development deck under dev/ |
| dllx4/ | Measurement code (edges, static error, spur, duty, power), the z-domain loop model, the jitter estimate and plots |
| tests/ | pytest tests of the measurement code and the model, the cocotb bench and reset test of dll_ctrl under logic/, planted faults under faults/; self-made inputs in tests/cases/ |
| signoff/ | Sign-off configuration, locked limits, pending list |
| doc/ | Design review, design failures met on the way, plots |

## 7. Loop bench

The loop bench (`benches/loop.py`, bench `loop`) runs the whole transistor deck of `dll_core` at 150 MHz into
0.5 pF, with kit buffers on band, preset and en and a kit clock buffer on the reference. It first measures the delay
line at the corner through the same cell netlist: band 0 at the top of the usable window, then each band at both
ends until one brackets D = T, then two false-position steps towards the lock voltage. It starts the loop with vctrl
offset so that the line is at least 100 ps too fast, lets en rise just after a t0 edge once the line runs steadily,
settles for 55 cycles, holds 32, grows the reference period by 100 ps and runs 50 more cycles.

| Figure | Definition |
|---|---|
| locked | 1 when the 32 hold cycles keep \|t8(n−1) − t0(n)\| within 50 ps, drift under 3 ps over 16 cycles, four output cycles a period, and early, late, hm2, hm3, vc_lo and vc_hi all low |
| static_error_ps | \|mean(t8(n−1) − t0(n))\| over the last 16 hold cycles, at the taps, so the tap buffers are inside the measured path |
| static_error_pins_ps | The same at the comparator pins, for comparison |
| spur_dbc | Largest sideband at fout ± k·fref (k = 1, 2, 3) from the rising output edges of the hold window |
| duty_pct, power_mw | Output duty at the 0.5 pF load, and the core's supply power in the hold window |
| settle_cycles | 90 % to 10 % settling of the 100 ps step, in reference cycles, for the comparison with the model |

Integration is trap with a largest step of 20.8 ps (80 points an output cycle), and ngspice's error control adds steps
at every edge. Edge timing would normally be integrated at 200 points an output cycle, but at that step one corner took
about an hour on one core, twice the 30 minutes that a corner may take in CI, so the step was widened and the error
control left to refine the edges.
## 8. Model bench

The model bench (`benches/model.py`, bench `model`) measures the blocks at its corner through the same cell netlists
and runs the sampled loop model of `dllx4/model.py`, u2(n) = u2(n−1) + K·u1(n) with K = Icp·|Kv|/C. It measures the
line delay of every band over 0.2 to 0.8 vdd (each delay taken once D has settled, paired at a gap left in the
reference), the pump charge against phase error with the capacitance on vctrl, and the window thresholds. The
sampler thresholds are the phsamp bench's design value.

| Figure | Definition |
|---|---|
| k_min, k_max | Least and greatest K over every band at every control voltage where that band can hold lock (0.8·T at 150 MHz to 1.2·T at 75 MHz) |
| jitter_ps | Random jitter, 10 kHz to 75 MHz at 600 MHz out, clean reference: an estimate (see below) |
| lock_time_us | Lock time from reset at 75 MHz, with dll_ctrl in Icarus closing its band search around the model |
| static_error_ps, spur_dbc | The model's in-lock error from the pump's measured offset, and the sideband that it gives |
| settle_cycles | 90 % to 10 % settling of a 100 ps step at the 150 MHz lock point, in reference cycles |

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an estimate. .noise
gives the device noise at the first switching node of the stage, tap buffer, combiner and output buffer, held at its
switching point. Small charge kicks at those nodes in one transient give each node's delay sensitivity. The result is
shaped by the loop's transfer for line noise, (1 − z⁻¹)/(1 − (1 − K)z⁻¹), and integrated over 10 kHz to 75 MHz.
The jitter of a noiseless transient is never given as random jitter.

![Noise transfer at tt](doc/plots/noise_transfer.png)

![Phase noise by source at tt](doc/plots/phase_noise.png)
