# dll_x4

dll_x4 is a DLL-based ×4 clock multiplier, delivered as hard IP in SKY130 (sky130A, 1.8 V devices) for the fabric
clock of a network-on-chip switch die. A 75 to 150 MHz reference sets a pulse of about 3/8 of a period, which a voltage-controlled delay
line of eight current-starved, non-inverting stages delays, and the loop makes the line's delay equal to one reference
period. An edge combiner turns the eight rising tap edges into four output cycles a period, so a 300 to 600 MHz clock
leaves into a 0.5 pF fabric load, whatever the reference duty. A TSPC divider gives the
divide-by-two logic clock. Supply is 1.8 V ±5 % and the temperature range is −40 to 105 °C.

The loop is set apart by its symmetric charge-pump phase comparator (pdcp). Its two flip-flop paths, their phase
splitters and their input tap buffers are identical, and they are drawn as mirror images. The UP overlap latch and
switch are the complements of the DN ones (a NOR driving PMOS switches against a NAND driving NMOS switches), with
dummy gates that give each latch output the same load (section 9). The pump steers currents that always flow, either
to vctrl or to an idle node held at vctrl by a buffer, through cascoded mirrors, with a replica amplifier that
equalises the sourced and sunk currents. The in-lock error, which sets the reference spur of a DLL synthesizer, then stays small
without trim. The pump current steps with the band code (1, 0.8, 0.6 and 0.4 of its band-0 value in bands 0 to 3),
because the band capacitors raise the line's delay gain but not the stage current that the pump follows, so the loop
gain stays within its range in every band. The control logic dll_ctrl presets the line, searches the four delay bands, declares lock and loss of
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

Every figure below is from ngspice through `signoff`, in the clean-clone CI run of commit 39619cc on 22 and 23
December 2026 (section 5). The comparator pdcp is simulated from the capacitance-only extraction of its drawn layout
in every comparator, model and loop run, with every other cell from its schematic. The rows whose benches hold pdcp
give the extracted figure (ext.) and, beside it, the schematic comparator's from the CI run of commit 9d71210 (sch.),
the last release before the layout key. The other benches hold no pdcp, and their figures come from the schematic
alone. Model figures are the model's, from block measurements on the same netlists. A row that is missed stands in
`signoff/pending` with its reason.

| Row | Figure | Limit | Netlist | tt | ss | ff | Status |
|---|---|---|---|---|---|---|---|
| lock_typical, lock | loop.locked | 1 | ext. / sch. | 1 / 1 | 1 / 1 | 1 / 1 | met |
| static_error | loop.static_error_ps | ≤ 20 ps | ext. / sch. | 2.40 / 4.0 | 0.73 / 2.6 | 6.76 / 6.2 | met |
| static_error_stretch | loop.static_error_ps | ≤ 8 ps at tt | ext. / sch. | 2.40 / 4.0 | | | met |
| spur | loop.spur_dbc | ≤ −35 dBc | ext. / sch. | −54.5 / −56.2 | −48.4 / −50.7 | −48.2 / −49.1 | met |
| duty | loop.duty_pct | 45 to 55 % | ext. / sch. | 52.3 / 52.3 | 53.8 / 53.8 | 51.7 / 51.7 | met |
| power | loop.power_mw | ≤ 6 mW at tt | ext. / sch. | 4.61 / 4.46 | (4.31 / 4.19) | (5.52 / 5.33) | met |
| power_stretch | loop.power_mw | ≤ 4 mW at tt | ext. / sch. | 4.61 / 4.46 | | | missed |
| model_agreement | loop.step_mismatch_pct | ≤ 20 % | ext. / sch. | 8.9 / 10.6 | 0.0 / 8.3 | 3.5 / 5.1 | met |
| loop_gain_min | model.k_min | ≥ 0.03 | ext. / sch. | 0.058 / 0.064 | 0.049 / 0.055 | 0.051 / 0.055 | met |
| loop_gain_max | model.k_max | ≤ 0.2 | ext. / sch. | 0.105 / 0.118 | 0.098 / 0.106 | 0.152 / 0.163 | met |
| jitter | model.jitter_ps, estimate | ≤ 12 ps rms | ext. / sch. | 1.90 / 1.91 | 1.69 / 1.70 | 1.79 / 1.79 | met |
| lock_time | model.lock_time_us, 75 MHz | ≤ 20 µs | ext. / sch. | 2.31 / 2.23 | 1.71 / 1.68 | 3.04 / 2.95 | met |
| pdcp_static_error_corners | pdcp.static_error_ps, worse of code 0 at 0.5 vdd (150 MHz) and the second point (75 MHz) | ±30 ps | ext. / sch. | −2.44 / −2.5 | 1.28 / −1.8 | −8.47 / −5.1 | met |
| pdcp_error_low, _high | pdcp.static_error_low_ps (code 1, 0.2 vdd), _high_ps (code 3, 0.8 vdd), 75 MHz | ±30 ps | ext. | 1.80, −11.59 | 4.39, −14.11 | −3.71, −9.43 | met |
| | | | sch. | −2.2, −2.7 | −1.9, −4.9 | −2.7, −1.8 | met |
| pdcp_static_error | pdcp.static_error_ps, 30 samples, mean ± 3σ (signoff/pdcp.toml) | ±30 ps | ext. | −47.1 to 44.0 (mean −1.5, σ 15.2) | | | missed |
| | | | sch. | −21.6 to 15.4 (mean −3.1, σ 6.2) | | | met |
| pdcp_mismatch_low | pdcp.static_error_low_ps, 30 samples, mean ± 3σ (signoff/pdcp.toml) | ±30 ps | ext. | −43.4 to 52.3 (mean 4.4, σ 15.9) | | | missed |
| | | | sch. | −26.3 to 22.7 (mean −1.8, σ 8.2) | | | met |
| pdcp_mismatch_high | pdcp.static_error_high_ps, 30 samples, mean ± 3σ (signoff/pdcp.toml) | ±30 ps | ext. | −53.4 to 27.5 (mean −13.0, σ 13.5) | | | missed |
| | | | sch. | −27.5 to 19.7 (mean −3.9, σ 7.9) | | | met |
| fout_low | vcdl.fout_low_mhz | ≤ 300 MHz | sch. | 203.1 | 159.7 | 266.9 | met |
| fout_low_ff_hot | vcdl.fout_low_mhz at ff, 105 °C, 1.71 V | ≤ 300 MHz | sch. | | | 290.6 | met |
| fout_high | vcdl.fout_high_mhz | ≥ 600 MHz | sch. | 811.5 | 622.0 | 1062.4 | met |
| band_overlap | vcdl.overlap_min_pct | ≥ 10 % | sch. | 29.9 | 18.3 | 35.3 | met |
| band_overlap_ff_hot | vcdl.overlap_min_pct at ff, 105 °C, 1.71 V | ≥ 10 % | sch. | | | 13.2 | met |
| line_pattern_spur | vcdl.pattern_spur_dbc | ≤ −35 dBc | sch. | −46.5 | −48.3 | −46.5 | met |
| line_points_settled | vcdl.unsettled_points | 0 | sch. | 0 | 0 | 0 | met |
| output_cycles | combiner.cycles_per_ref, duty 25 and 75 %, 75 and 150 MHz | 4 | sch. | 4, 4 | 4, 4 | 4, 4 | met |
| spur_mismatch | combiner.spur_dbc, 30 samples | ≤ −35 dBc each | sch. | worst −35.80 (seed 10, 75 MHz; none of 30 above) | | | met |
| divider_fmax | div2.fmax_mhz | ≥ 720 MHz | sch. | 4000 | 3500 | 4000 | met (top of the sweep) |
| logic_bench, logic_reset | logic.failed_cases, logic.unknown_outputs (RTL in Icarus, 23 cases) | 0, 0 | RTL | 0, 0 | | | met, met |
| sampler_errors | phsamp.phsamp_errors | 0 | sch. | 0 | 0 | 0 | met |
| sampler_threshold_early, _late | phsamp.delta_early_ps, delta_late_ps | 40 to 150 ps | sch. | 74, 74 | 110, 110 | 62, 62 | met |
| window_low_error, _high_error | vwin.low_error_mv, high_error_mv | ≤ 50 mV | sch. | 20.1, 19.0 | 19.2, 18.0 | 21.0, 19.9 | met |
| bias_start | rbias.start_ns | ≤ 1000 ns | sch. | 615 | 701 | 534 | met |
| bias_wrong_points | rbias.wrong_points | 0 | sch. | 0 | 0 | 0 | met |
| bias_settle | biasstep.settle_ns, band codes 0 and 3 | ≤ 20 ns | sch. | 66.3 | 93.7 | 51.3 | missed |

vcdl.overlap_min_pct, the figure of band_overlap and band_overlap_ff_hot, is the least output range shared by two
adjacent bands, as a share of the narrower band's range, with each band's range taken over vctrl from 0.3·vdd + 50 mV
to 0.7·vdd − 50 mV, where vdd is the run's supply (1.71 V in band_overlap_ff_hot). The delay-line bench reads each
band at five evenly spaced points of that span, ends included, and a gap between two bands reads as a negative share.

The second point of the comparator bench is the loop's 75 MHz lock point at tt (code 2 at 0.39 vdd) on the extraction
and was code 3 at 0.5 vdd in the schematic run of 9d71210 (section 9.2). The drawn block's sampled rows run in
`signoff/pdcp.toml`, which signoff judges as a partly schematic bench, because the cells that drive and load pdcp in
it have no layout. On the extraction the three sampled rows miss by 14 to 23 ps, because the wiring of the reset path
nearly doubles the UP and DN overlap (section 9.4).

The power at ss and ff is printed but only held at tt. Without mismatch the combiner bench's tap pattern gives a spur
of −45.7 dBc at tt, −47.1 at ss and −48.2 at ff at 150 MHz (duty 25 %).

At 150 MHz the loop locks in band 0 at tt and ss and in band 1 at ff, where band 0's slow end lies just short of the
period (5.95 ns at the bottom of the window), so the closed transistor loop runs a stepped pump code at one corner of
every CI run. It starts with the line about 120 ps too fast and settles as a first-order loop. On the extraction the
100 ps step settles from 90 % to 10 % in 24.9, 44.1 and 27.2 cycles on transistors and in 22.6, 44.1 and 26.2 in the
model that the loop bench builds from its own runs at the lock point, where it puts K at 0.092, 0.045 and 0.079. The
comparator pins balance 0.16, 1.04 and −4.42 ps apart while the taps sit −2.40, −0.73 and −6.76 ps apart (pending
loop_tap_edge_skew).

The model bench measures the pump of every band code at 0.2, 0.5 and 0.8 vdd. At mid-window and tt, on the extraction,
it reads 66.7, 54.7, 40.3 and 27.4 µA for codes 0 to 3 (the charge-based figures, which include the pump's memory, so
their ratios differ from the 1, 0.8, 0.6 and 0.4 of the mirror's DC currents). K then lies between 0.058 and 0.105 at
tt, 0.049 and 0.098 at ss, and 0.051 and 0.152 at ff. The bias path's lag (a pole of 10.8 to 16.5 MHz) and dD/dT
(−0.007 to −0.024) come from the loop bench's line-step run and are applied in its model. The jitter estimate is
dominated by the stages.

### 2.1 The loop at 75 MHz

`make loop75` runs the loop bench at tt with a 75 MHz reference (outside CI). On commit dc00924, with the extracted
comparator (23 December 2026, 50.2 minutes), it locks in band 2 at 0.7038 V with a static error of 1.72 ps at the taps
(2.27 ps at the comparator pins), a spur of −59.8 dBc, a duty of 51.3 % and 3.15 mW. The comparator bench reads
−2.44 ps at the same point (code 2, 0.39 vdd), so the loop adds 0.7 ps at the taps, and at 150 MHz it adds −0.6 ps
(−2.40 ps in the loop against −1.84 ps at code 0, CI run of 39619cc). The table below puts the 100 ps step on
transistors beside the model's, with the earlier runs on the schematic comparator for comparison.

| Run | Transistors, cycles | Model, cycles | Difference | Static error | Model K |
|---|---|---|---|---|---|
| Extracted comparator (dc00924), code 2 | 19.89 | 23.05 | 15.9 % | 1.72 ps | 0.079 |
| Stepped pump, band-3 capacitor (10bdb45), schematic, code 2 | 14.6 | 22.3 | 52.6 % | 18.6 ps | 0.072 |
| Unstepped pump (d915f32), schematic | 9.3 | 11.1 | 19.0 % | 10.8 ps | 0.129 |

The model settles a sixth slower than the transistors, within the 20 % that model_agreement allows at 150 MHz. The
model bench reads the pump table's charge at zero error just after the table's 200 ps pair, while the pump's charge
still rings for about ten events, so the model rests at a line error of 7.73 ps against −1.72 ps in the loop, on the
weak side of a table that is not linear about zero. Replayed on the stored block runs with that charge taken from
the warm-up events, the model gave 8.7 % at 75 MHz and 9.1 % at 150 MHz, but the change is not in this release
(failure note "Loop model: the pump's rest was read while its memory still rang, at code 2 and 75 MHz").

### 2.2 Crossings

The block benches were run once at the corner crossings that the specification's ranges allow (ss at −40 °C, ff at
105 °C and 1.71 V, tt with passives high and low), outside CI with `make crossings`, on the schematic; doc/crossings.rst
gives the settings, every figure and every miss. On the cells of this release the delay-line bench was run again at
every crossing ("dll_x4 at the corner crossings", section 7): band 3 now reaches 290.6 MHz at ff_hot and the least
overlap there is 13.2 %, so both former misses are met and kept as own rows at ff with 105 °C and 1.71 V. The other
blocks were last run at the crossings on commit e3a4855, before the stepped pump and the band-3 capacitor. There the
combiner bench's lock-voltage search failed at ss_cold (a trial delay of more than two periods), the bias start-up
missed at ss_cold (1357 ns) and the bias settling missed at every crossing; each stands in signoff/pending.

The plots below are made by `python -m dllx4.plots` from the delay-line runs at tt, ss and ff, the loop run at tt and
the model run at tt of the clean-clone CI run of commit 39619cc. The loop and model runs simulate the extracted
pdcp, and the delay-line runs hold no pdcp and come from the schematic.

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
The comparator pdcp is drawn (section 9), and pdcp has its layout key in `signoff/dll.toml`, so every comparator,
model and loop run there simulates the capacitance-only extraction of the drawn block, with every other cell from its
schematic. The levels above carry no estimated wire load inside pdcp (their cw_* capacitors are wires between blocks),
so none was removed with the key. `signoff/pdcp.toml` signs off the drawn block alone. It includes the locked
`signoff/pdcp.limits.toml` (kind analog), runs Magic and KLayout DRC, Netgen LVS and the extraction, and runs the
comparator bench on the extraction under 30 fixed-seed mismatch samples at tt. Its rows are the specification's
30-sample row pdcp_static_error and the project's window-end rows pdcp_mismatch_low and pdcp_mismatch_high, so each
sample runs once and every point that its rows read. Every row there has samples, and in the CI run signoff made no
run at the nominal corners for them, so the corners of the extracted comparator come from `signoff/dll.toml`. Both
configurations run whole in CI, side by side. In the CI run of commit 39619cc both ended SIGNOFF OPEN, and the four
faults below were caught.

The planted faults are patches under tests/faults/ that signoff applies to a copy. Both layout scripts read every
size, finger count and net from the schematic's netlist, so a patch to the schematic rebuilds the drawn comparator
with it (`make netlist layout`), and the extraction that the benches simulate carries the fault too. Each circuit
fault aims at a project row that repeats its locked row at tt alone (loop_gain_min_tt, pdcp_static_error_tt), so that
it reruns one corner of its bench. The logic fault (a lock declared after 31 clean cycles) must fail logic_bench.

The pump-mirror fault thins every unit of the pump mirror (MN40, MN80, MN81) so that it copies the reference leg one
to one, and K falls to about a quarter in every band. It must fail loop_gain_min_tt, which the model bench prints. On
a patched copy the drawn mirror row follows the netlist (19 fingers in place of 34), LVS matches, and the model bench
on its extraction gave k_min = 0.0132 at tt (band 3 at 1.242 V) against the 0.03 limit (`signoff sim`, commit
6937825 with the patch applied, 33.4 CPU-minutes on a loaded machine, and the same figure in the faults group of the
CI run of 39619cc).

The comparator fault leaves the delay-matching transmission gate (MP21a, MN21a) out of the UP path, in the schematic
and in the drawn front end, so that the UP overlap latch gets its true input a gate delay before its complement. It
must fail pdcp_static_error_tt. On the extraction of a patched copy at tt the zero-charge points of all four bench
points lie outside the ±40 ps held offsets, so the bench prints no figure and the row fails (`signoff sim`, commit
48728cb with the patch applied, 4.8 CPU-minutes). The layout fault leaves out the poly stub that joins the gate of
the UP switch XMP30 to its upml wire, and LVS of `signoff/pdcp.toml` must fail.

## 5. Use

Every command sets up its own Python environment (build/venv) from `requirements.txt`, so `make run` and `make test`
work on a fresh machine of this kind by themselves. `.ci/run` also installs the Debian packages, builds every netlist
from its xschem schematic and calls `make test`.

| Command | What it does |
|---|---|
| `make run` | The delay line, the model and the closed loop on transistors at typical, their figures, and the plots in doc/plots/; it exits non-zero while a row misses at typical |
| `make test` | pytest on the measurement code and the model, the layout, then `signoff run` whole on every configuration in signoff/ (side by side), then the pending list |
| `make sim BENCH=vcdl CORNER=ss` | One bench at one corner |
| `make logic`, `make logic-synth` | The logic bench (cocotb on Icarus around the loop model), and a Yosys synthesis check of dll_ctrl |
| `make crossings` | Each block's shortest bench at the corner crossings (outside CI), recorded in doc/crossings.rst |
| `make layout`, `make layout-plot` | The drawn comparator in build/layout (GDS and Magic cells), and its plot in doc/plots/ |
| `make pdcp-sweep` | The comparator bench under 30 mismatch samples at eleven points of band code and vctrl (outside CI), recorded in doc/pdcp_sweep.rst |
| `make loop75` | The loop bench at tt with a 75 MHz reference, its 100 ps step on transistors beside the model's (outside CI) |
| `make dev` | The development loop on behavioural stand-ins (outside sign-off) |
| `bash .ci/run` | Installs, builds and runs `make test`, as CI does |

A whole CI run must end within 80 minutes here (60 is the aim), and should stay within 200 CPU-minutes (user plus
system time of everything that `.ci/run` starts), so that it would also fit CI's two hours on a two-core machine.
`make test` runs `signoff/dll.toml` and `signoff/pdcp.toml` side by side, with -j 5 and -j 3 on eight cores (three
eighths of the cores for pdcp.toml, the rest for dll.toml). signoff's -j counts one core a bench run, so `make test`
sets DLLX4_WORKERS=1, under which the model and loop benches run their ngspice decks one at a time, and no more ngspice
processes run than the machine has cores.

A whole `.ci/run` on a clean clone of commit 39619cc with an empty HOME (CI=true, ../shared beside it) ran here from
23:47 on 22 December to 01:06 UTC on 23 December 2026, with nothing else running: 77.9 minutes and 427.0 CPU-minutes
(25 536 s of user and 87 s of system time from `/usr/bin/time` around the whole script), exit 0, pytest 135 passed.
`signoff run signoff/dll.toml` ended SIGNOFF OPEN with 35 of 39 spec items passed (bias_settle and the three flow rows
failed, all on the pending list) in 3216 s, and its three faults were caught in 1438 s. `signoff run
signoff/pdcp.toml` ended SIGNOFF OPEN beside it, in about 45 minutes: DRC, LVS, extraction and the layout fault passed,
and its three sampled rows missed on the extraction and stand on the pending list. The 80 minutes are met, the 60
minutes and the 200 CPU-minutes are not (pending ci_budget). The run of commit 9d71210, before the layout key, had
taken 67.4 minutes and 412.0 CPU-minutes. `make run` from a fresh clone with an empty HOME first stopped, because its bench targets did not build the layout
that pdcp's layout key needs; the Makefile now builds it for `make run`, `sim`, `loop75`, `crossings` and
`pdcp-sweep`. Repeated from a fresh clone of commit ec49524 it passed (exit 0, 45.8 minutes, 66.1 CPU-minutes), with
the same figures at tt as the CI run.

A clean-clone CI run of commit f999204 (23 December 2026), which held the repaired comparator of section 9.4, was
stopped 48 minutes into its sign-off. Every process ran about twice as slow as in the run of 39619cc (the model
bench's line runs, which hold no pdcp, 2.2 minutes each against 1.2 alone), so the run could not end within the
session. This release keeps the comparator of commit 39619cc, whose figures and costs are those below. Its later
commits change documents, the development decks and the pump's layout procedures, which draw the same GDS.

The last whole `.ci/run`, on a clean clone of commit 1d94751 with an empty HOME (CI=true, ../shared beside it), ran
here from 18:06 to 19:29 UTC on 23 December 2026, with nothing else running: 83.1 minutes and 466.1 CPU-minutes
(27 802 s of user and 161 s of system time from bash's `time` around the whole script), exit 0, pytest 135 passed.
`signoff run signoff/dll.toml` ended SIGNOFF OPEN with 35 of 39 spec items passed in 3567 s and its three faults
caught in 1400 s; `signoff run signoff/pdcp.toml` ended SIGNOFF OPEN with DRC, LVS, extraction and the layout fault
passed and 1 of 7 spec items passed in 2948 s. Against 39619cc, commit 1d94751 changes documents, the development
decks, the Makefile's targets outside `make test` and the pump's layout procedures, which draw the same GDS. That run
misses the 80 minutes by 3.1 minutes (pending ci_budget); the cause of its 5.2 minutes over the run of 39619cc was not
measured. Its run folder was removed before its bench times were read, so the table below gives the run of 39619cc.

The table below gives each bench's minutes in the run of 39619cc. Every run there was one ngspice process on one core,
so a run's wall time, taken from the times of the files in its run folder, stands for its CPU time. The machine
carried 8 processes for most of the run, under which a bench takes up to a third more CPU time than alone. Each row is
charged with every run that the whole CI run made of its bench.

| Bench | tt | ss | ff | Other runs | Runs a CI run | Minutes |
|---|---|---|---|---|---|---|
| loop | 31.5 | 27.4 | 39.1 | the closed loop alone 28.6, 24.5 and 35.0 | 3 | 98.0 |
| model | 27.7 | 27.0 | 26.5 | | 3 | 81.2 |
| pump-mirror fault | 23.9 | | | the model bench at tt on the patched copy | 1 | 23.9 |
| pdcp, signoff/pdcp.toml | | | | 30 samples at tt, 3.8 to 5.3 each | 30 | 133.2 |
| pdcp, signoff/dll.toml | 3.9 | 3.6 | 4.7 | | 3 | 12.2 |
| comparator fault | 4.0 | | | the comparator bench at tt on the patched copy, with its layout and extraction | 1 | 4.0 |
| combiner | 0.9 | 0.9 | 3.4 | both duties at each corner; 1.2 a mismatch sample, 30 at tt | 36 | 49.1 |
| vcdl | 1.8 | 2.0 | 2.4 | 2.1 at ff, 105 °C, 1.71 V | 4 | 8.4 |
| rbias | 2.5 | 2.5 | 2.8 | | 3 | 7.8 |
| biasstep | 1.8 | 1.7 | 1.8 | band codes 0 and 3 in each run | 3 | 5.3 |
| phsamp | 0.5 | 0.5 | 0.6 | | 3 | 1.6 |
| div2 | 0.4 | 0.3 | 0.4 | | 3 | 1.1 |
| vwin | 0.0 | 0.0 | 0.0 | | 3 | 0.1 |
| logic | 1.2 | | | the logic fault runs it once more | 2 | 2.4 |
| set-up, pytest, layout, DRC, LVS, extraction, layout fault | | | | | 1 | about 1 |
| **sum of the runs** | | | | | | **about 429** |
| **measured, the whole CI run of 39619cc** | | | | | | **427.0** |
| stock flow for dll_ctrl (estimate) | | | | slow and fast corners, a small block on sky130hd | 1 | 8 |
| RTL in the loop (estimate) | | | | d_cosim with Icarus, about 10 % more for the loop | 3 | 10 |

The two configurations start together. dll.toml's spec group took 53.6 minutes, set by the three loops (the ff loop
ended at 39 minutes) and by the model bench at every corner, and its faults 24.0 minutes after it, set by the
pump-mirror fault's model bench. pdcp.toml's 30 samples ended after about 45 minutes on three cores. On the extraction
a comparator run costs 3.6 to 5.3 minutes against about 2.7 on the schematic, the loop 1.7 to 1.8 times the
schematic's run of the earlier release (which ran 50 cycles after the step, at a lighter load), and the model bench
1.1 to 1.3 times.

The levers of this release were each run before they were kept, and none cuts what a row measures: each mismatch
sample runs once, in signoff/pdcp.toml; each circuit fault reruns its bench at tt alone; the two configurations share
the cores; the model bench's pump and line decks use KLU. Beside the default solver a pump session took 0.80, 0.88
and 0.83 of the CPU time at tt, ss and ff and a line deck 0.70 to 0.74, with every printed figure at tt within
0.02 %. Shorter pump transients (fewer warm-up or tail events) moved Icp by 3 to 10 % and were dropped (failure note
"Model bench: the pump runs could not be shortened"). Earlier releases took the model bench's line points from six
launches with the band plates preset, ran the loop bench's line runs with KLU at D/320, and stopped the combiner's
lock search at t8's second rise. A coarser step was tried on the pump (Icp moved by +5 % and −9 %), the combiner (a
sample's spur moved by 0.84 dB) and the closed loop (the static error moved from 4.86 to 9.29 ps), and dropped.

Python packages come from `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb). ngspice 45, xschem, Icarus
Verilog, Yosys, the sky130A kit and `signoff` come with the machine.

## 6. Files

| Path | Contents |
|---|---|
| xschem/ | One schematic a leaf cell, with the reason for each size beside the device |
| spice/vcdl.sp, spice/dll_core.sp | Hand-written levels above the leaf cells, with estimated wire loads (cw_*) |
| rtl/ | dll_ctrl in SystemVerilog, with its ports and registers |
| layout/ | The Magic layout script of pdcp (front end and top in pdcp.tcl, pump in pdcp_pump.tcl) and its plot script |
| benches/ | ngspice decks of the block benches, the model, loop and logic bench scripts, the crossings configuration, and the development deck under dev/ |
| dllx4/ | Measurement code (edges, static error, spur, duty, power), the z-domain loop model, the jitter estimate and plots |
| tests/ | pytest tests of the measurement code and the model, the cocotb bench and reset test of dll_ctrl under logic/, planted faults under faults/; self-made inputs in tests/cases/ |
| signoff/ | Sign-off configurations (dll.toml for the whole design, pdcp.toml for the drawn comparator), locked limits, pending list |
| doc/ | Design review, results at the corner crossings, design failures met on the way, plots |

## 7. Loop bench

The loop bench (`benches/loop.py`, bench `loop`) runs the whole transistor deck of `dll_core` at 150 MHz into
0.5 pF (at another reference from 75 to 150 MHz when DLL_FREF_MHZ is set, which CI never does), with kit buffers on band, preset and en and a kit clock buffer on the reference. It first measures the delay
line at the corner through the same cell netlist: band 0 at the top of the usable window, then each band at both
ends until one brackets D = T, then two false-position steps towards the lock voltage. It starts the loop with vctrl
offset so that the line is at least 100 ps too fast, lets en rise just after a t0 edge once the line runs steadily,
settles for 100 cycles, holds 32, grows the reference period by 100 ps and runs 64 more cycles (the ss loop on the
extracted comparator takes about 50 cycles to bring the step to 10 %). The last 35 settling
cycles, the hold window and the step run at a relative tolerance of 1e-4, as the comparator bench does, and the band
plates that float start at their periodic level.

Beside the closed loop, which needs only the band and the start point, it measures the blocks again at the lock
point for the loop model. An open-line run steps vctrl from 5 mV above the lock voltage down past the loop's move
after a 100 ps step, then grows the period by 100 ps. The pump run is made at the lock vctrl and the lock band's
code. These block runs go one after the other, beside the closed loop, or ahead of it where DLLX4_WORKERS is 1, as
in CI. The model built from these runs takes the same
100 ps step at 150 MHz, and both settling times follow the same 90 % to 10 % rule.

| Figure | Definition |
|---|---|
| locked | 1 when the 32 hold cycles keep \|t8(n−1) − t0(n)\| within 50 ps, drift under 3 ps over 16 cycles, four output cycles a period, and early, late, hm2, hm3, vc_lo and vc_hi all low |
| static_error_ps | \|mean(t8(n−1) − t0(n))\| over the last 16 hold cycles, at the taps, so the tap buffers are inside the measured path |
| static_error_pins_ps | The same at the comparator pins, for comparison |
| spur_dbc | Largest sideband at fout ± k·fref (k = 1, 2, 3) from the rising output edges of the hold window |
| duty_pct, power_mw | Output duty at the 0.5 pF load, and the core's supply power in the hold window |
| settle_cycles | 90 % to 10 % settling of the 100 ps step, in reference cycles, for the comparison with the model |
| model_settle_cycles | The model's 90 % to 10 % settling of the same step, from parameters that this bench measured at the lock point |
| step_mismatch_pct | 100·\|model_settle_cycles − settle_cycles\| / settle_cycles |

Integration is trap with a largest step of 20.8 ps (80 points an output cycle) and the KLU solver, and ngspice's error
control adds steps at every edge. Edge timing would normally be integrated at 200 points an output cycle, but at that
step one corner took about an hour on one core, twice the 30 minutes that a corner may take in CI, so the step was
widened and the error control left to refine the edges. A largest step of 41.7 ps moved the static error at tt from
4.86 to 9.29 ps and the spur from −51.8 to −45.6 dBc, so it is not used. The open-line runs before the loop take the
same step (D/320 at the lock period) with KLU, which moved no delay by more than 1.3 ps against the 10 ps step of
the earlier bench; run back to back at tt and ff, every printed figure of the two benches agreed within 0.04 ps,
0.01 dB and 0.01 cycles (schematic, commits 10bdb45 and 57cc8df, 22 December 2026).

The relative tolerance is ngspice's default 1e-3 until 35 cycles before the hold window, and 1e-4 from there on. The
deck starts its transient with `run`, pauses, sets the option and resumes, because a transient started by a `tran`
command ignores an option changed while it is paused (tests/test_ngspice_pause.py). At the default tolerance the ff
loop balanced 5 to 6 ps away from where it settles at 1e-4, and at ss the hold window was not settled after 55 cycles.
With the change the static error at the taps went from 4.86, 7.33 and 11.78 ps to 3.56, 5.56 and 5.36 ps at tt, ss
and ff, and the ff spur from −41.7 to −51.3 dBc, for about 1.7 times the CPU time of the closed loop (schematic
comparator, commit 370cd1b, 22 December 2026). Running only the hold and the step at 1e-4 left the ff error 1.07 ps
higher, so the longer span is kept.

## 8. Model bench

The model bench (`benches/model.py`, bench `model`) measures the blocks at its corner through the same cell netlists
and runs the sampled loop model of `dllx4/model.py`, u2(n) = u2(n−1) + K·u1(n) with K = Icp·|Kv|/C. It measures the
line delay of every band over 0.2 to 0.85 vdd and at vdd (each delay taken once D has settled, paired at a gap left
in the reference), the pump charge against phase error of every band code at 0.2, 0.5 and 0.8 vdd, each with a held
100 ps error and the capacitance on vctrl, the window thresholds, and the line's response to a vctrl step and a
period step at the 150 MHz lock point. The sampler thresholds are the phsamp bench's design value. K in each band
takes that band's own pump tables, so no current ratio is assumed.

Each band's sweep is a chain of runs, each run's period predicted from the delay before it. Every line deck starts
the open band capacitors' bottom plates at their periodic level, as the delay-line bench does, because from a DC start
D crept for 10 to 20 launches. A run then makes six launches, and D approaches its settled value geometrically from
the third, so the last three give it by summing their shrinking moves (moves under 3 ps are taken as settled); an
11-launch run is kept for a point that does not converge that way. A point that the loop can lock to is taken within
5 % of D = T and moved onto D = T by the measured dD/dT; a point faster than any lock is taken at the shortest lock
period. A vctrl staircase in one deck was tried and dropped, because after each step D kept moving for longer than a
fresh run takes to settle. The four pump sessions (one a code, one transient a vctrl) start first, two runs at a
time (one at a time under DLLX4_WORKERS=1, as in CI), then the band sweeps and the window run, then the line step, the
kicked run and the .noise runs. The pump and line decks use the KLU solver. Each pump transient runs 40 reference
cycles (three warm-up events, two at each of seven table offsets, a rest, twelve held events at −100 ps, a tail and a
calibration kick), because the pump keeps a slow state that shorter runs read differently (failure note "Model bench:
the pump runs could not be shortened").

| Figure | Definition |
|---|---|
| k_min, k_max | Least and greatest K over every band at every control voltage from 0.2 to 0.8 vdd where the band's delay lies between the 150 MHz and 75 MHz periods, with Icp taken at that vctrl |
| jitter_ps | Random jitter, 10 kHz to 75 MHz at 600 MHz out, clean reference: an estimate (see below) |
| lock_time_us | Lock time from reset at 75 MHz, with dll_ctrl in Icarus closing its band search around the model |
| static_error_ps, spur_dbc | The model's in-lock error from the pump's measured offset, and the sideband that it gives |
| settle_cycles | 90 % to 10 % settling of a 100 ps step at the 150 MHz lock point, in reference cycles |

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an estimate. .noise
gives the device noise at the first switching node of the stage, tap buffer, combiner and output buffer, held at its
switching point. Small charge kicks at those nodes give each node's delay sensitivity. They are made in one
transient, every cell kicked in the same periods, with each victim edge timed from the edge that drives its cell
(t8 from t0, p8 from t8, the combiner output from t0, clk_out from the combiner output). The result is
shaped by the loop's transfer for line noise, (1 − z⁻¹)/(1 − (1 − K)z⁻¹), and integrated over 10 kHz to 75 MHz.
The jitter of a noiseless transient is never given as random jitter.

![Noise transfer at tt](doc/plots/noise_transfer.png)

![Phase noise by source at tt](doc/plots/phase_noise.png)

## 9. Comparator and its layout

### 9.1 Circuit

pdcp compares the rising edges of the tap buffers on t0 (ref) and t8 (fb) in two flip-flop paths that a shared
reset gate clears, splits each flip-flop output into true and complement, and drives the pump's switches through an
overlap latch on each side. The pump mirrors drive their switch pairs through cascodes (MP44 and MN44, with MP45 and
MN45 on the replica), whose gates come from two weak-diode legs fed from pb and nb, so that the switches at the ends
of the tracking range no longer set the pump current through the mirror's output resistance. The table below states
which parts of the UP and DN paths are matched and which are complementary.

| Part | UP and DN |
|---|---|
| Flip-flops (MP1 to MN10, a and b) | matched, same devices and sizes |
| Reset gate (MP11, MP12, MN11 to MN14) | shared, with symmetric stacks |
| Phase splitters (MP20, MN20, MP21, MN21, a and b) | matched |
| Overlap latches | complementary: a NOR on UP, a NAND on DN |
| Switches | complementary: MP30 and MP31 (W 6) on UP, MN30 and MN31 (W 3) on DN, each latch output loaded by the other type's dummy pair (MN32, MN33 and MP32, MP33) |
| Mirrors and cascodes (MP41, MP44 against MN41, MN44) | complementary, balanced by the replica amplifier |
| Idle buffer | shared by both switch pairs |
| Tap buffers | matched: the same cell with the same load on p0 and p8 |

The comparator bench prints the width of the UP and DN switch pulses at zero pin error. On the schematic (commit
55515d1) they read 233.7 and 235.1 ps at tt, 301.2 and 302.4 ps at ss and 186.2 and 188.0 ps at ff in code 0, and code
3 lies within 0.2 ps of these.

### 9.2 Bench points

Every corner run and every mismatch sample of the comparator bench runs four points, each in its own transient: code
0 at 0.5 vdd with 150 MHz slopes and the loop's own lock point at 75 MHz and tt, code 2 at 0.39 vdd (static_error_ps
is the worse of the two), and the ends of the tracking range, code 1 at 0.2 vdd and code 3 at 0.8 vdd, both with
75 MHz slopes (static_error_low_ps and static_error_high_ps). The 75 MHz lock point took the place of code 3 at
0.5 vdd, which is a lock point at ff alone. A sweep under the same 30 samples (`make pdcp-sweep`, outside CI, now
eleven points with code 3 at 0.5 vdd among them) is recorded in doc/pdcp_sweep.rst. On the schematic, with the
earlier ten points, it found one point wider than the four of that plan, code 2 at 0.2 vdd (−31.8 to 26.5 ps at mean
± 3σ), which is a lock point only at ff near 75 MHz and stands in the pending list.

### 9.3 Layout

pdcp is drawn in Magic by layout/pdcp.tcl, which builds the front end and the top cell and sources layout/pdcp_pump.tcl
for the pump. Every device is the kit's own parametric cell, and every size and net is read from the schematic's
netlist, so LVS sees what xschem wrote. `make layout` writes build/layout/pdcp.gds and the Magic cells in about 2 s;
nothing of it is committed. The two scripts share one set of paint and via procedures, defined in layout/pdcp.tcl,
and hold about 1920 lines between them, more than the short script that the plan asked for.

The front end (the first 58 devices) is one PMOS row over one NMOS row, with the UP half to the left of the axis and
the DN half its mirror image, so that every UP net has a DN twin of the same length, layer and track. The pump sits
below it, with its switch rows on top, right under the front end, so that the four switch inputs stay about 20 µm
long, and the cascodes MP44 and MN44 beside their switches. The large matched devices are placed in groups with
dummies at both ends: the mirror family MP40 to MP42 interdigitated over three rows, the idle buffer's input pairs as
ABBA over BAAB (PMOS) and ABBA (NMOS), its loads MP63 to MP65 in common centroid, MN41 and MN42 interdigitated, and the
band units MN80, MN40, MN81 and MN72 in one finger row. The MIM capacitors C3, C1 and C2 form the bottom row. The
pump's rows take their finger counts, widths, lengths and nets from the netlist: a matched row is given as its devices
and a placement rule (each device's fingers together, or a motif repeated while fingers are left), and the script
works out its stripes, gate bars and end dummies. The mirror family's three row sequences are set in the script, and
the build stops when a device of the netlist is not drawn with all its fingers.

| Figure | Value |
|---|---|
| Size | 75.0 × 239.7 µm |
| Area (signoff figure pdcp.area_um2) | 17 980 µm² |
| DRC (KLayout deck and Magic full rules) | 0 errors |
| LVS (Netgen, after the merge of parallel devices and shorted dummies) | matched |
| Extraction | capacitance only |

![pdcp layout](doc/plots/pdcp_layout.png)

The plot is generated from the GDS by layout/pdcp_plot.py (`make layout-plot`).

### 9.4 Extracted comparator

Every comparator run in CI simulates the capacitance-only extraction of the drawn pdcp, with every other cell of the
bench from its schematic. The table below gives the four points without mismatch on the extraction (`signoff sim
signoff/dll.toml pdcp`, commit 5fd3053, 22 December 2026) beside the schematic's, in ps. The schematic's second point
was code 3 at 0.5 vdd when it was last run (commit 55515d1), so that column compares different points.

| Netlist | Corner | Code 0, 0.5 vdd | Second point | Code 1, 0.2 vdd | Code 3, 0.8 vdd | UP / DN width, code 0 |
|---|---|---|---|---|---|---|
| schematic | tt | −2.21 | −2.51 (code 3, 0.5 vdd) | −2.24 | −2.70 | 233.7 / 235.1 |
| schematic | ss | −1.24 | −1.83 (code 3, 0.5 vdd) | −1.94 | −4.85 | 301.2 / 302.4 |
| schematic | ff | −4.42 | −5.05 (code 3, 0.5 vdd) | −2.65 | −1.83 | 186.2 / 188.0 |
| extracted | tt | −1.84 | −2.44 (code 2, 0.39 vdd) | 1.80 | −11.59 | 432.1 / 435.0 |
| extracted | ss | 1.18 | 1.28 (code 2, 0.39 vdd) | 4.39 | −14.11 | 557.1 / 560.1 |
| extracted | ff | −5.84 | −8.47 (code 2, 0.39 vdd) | −3.71 | −9.43 | 344.9 / 347.8 |

Every point holds the specification's ±30 ps without mismatch. The UP and DN pulses at zero error are 1.84 to 1.85
times as wide as on the schematic, because the wiring of the reset path loads the flip-flops, the reset gate and the
latches, and the UP latch (a NOR driving PMOS switches) and the DN latch (a NAND driving NMOS switches) slow by
different amounts under it, which leaves the 0.8 vdd point 9 to 12 ps below the schematic's. Under the 30 fixed-seed
samples of `signoff/pdcp.toml` the extraction spreads about twice as wide as the schematic and misses all three sampled
rows (section 2, failure note "pdcp: the extracted comparator spreads about twice as wide as its schematic under
mismatch"), so they stand in the pending list.

A repair was built and measured on 23 December 2026 but is not in this release. With the reset loop and the latches'
turn-on devices sized for their drawn wiring and the phase splitters balanced on the extraction, the extracted UP and
DN pulses came to 235.4 and 222.3 ps at tt with no dead zone, and the 30 samples to σ 8.5 to 8.7 ps (−18.9 to 33.0 ps
for static_error_ps), still short of the rows. Up cascodes of W 64 kept MP41 saturated at every lock point (least
margin 30.3 mV at ss) but moved the 0.8 vdd point by −6 to −8 ps. The repaired comparator also raised the pump's
charge gain by about 65 % at tt, which puts loop_gain_max at ff at risk, and its CI run was stopped before it reached
ff (failure notes "pdcp: the reset loop sized alone left the switch drivers behind the shorter overlap", "pdcp: the up
mirror left saturation at the top of the tracking range" and "pdcp: the repaired comparator's CI run was stopped, and
its pump gain rose").

On the first layout the four switch inputs rose about 100 µm side by side over the pump, and the mid-window error sat
15 to 19 ps above the schematic's. With the switch rows moved under the front end and the cascodes beside their
switches, the mid-window points came within 1 ps of the schematic at tt (failure note "pdcp layout: wiring on the
switch inputs shifted the extracted static error").
