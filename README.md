# dll_x4

dll_x4 is a DLL-based ×4 clock multiplier, delivered as hard IP in SKY130 (sky130A, 1.8 V devices) for the fabric
clock of a network-on-chip switch die. A 75 to 150 MHz reference is delayed by a voltage-controlled delay line of
eight current-starved stages, and the loop makes the line's delay equal to one reference period. An edge combiner
turns the eight tap transitions that carry the reference's rising edge into four output cycles a period, so a
300 to 600 MHz clock leaves into a 0.5 pF fabric load, whatever the reference duty. A TSPC divider gives the
divide-by-two logic clock. Supply is 1.8 V ±5 % and the temperature range is −40 to 105 °C.

The loop is set apart by its symmetric charge-pump phase comparator (pdcp). Its UP and DN paths have the same gates
and loads, its two inputs come through identical squaring tap buffers, and the pump steers currents that always
flow, either to vctrl or to an idle node held at vctrl by a buffer, with a replica amplifier that equalises the
sourced and sunk currents. The in-lock error, which sets the reference spur of a DLL synthesizer, then stays small
without trim.

## 1. Block diagram

```
 ref_in -> inbuf -t0-> st1 -t1-> st2 -t2-> ... -> st8 -t8-> dummy stage + dummy combiner
                  |      |         |                 |
                tapbuf tapbuf    tapbuf   ...      tapbuf        (one tapbuf on every tap t0..t8)
                  |                                  |
                  +-> pdcp ref        pdcp fb <------+            vctrl -> rbias -> vbp, vbn, pb, nb
                  |   en -> pump -> vctrl -+-- loopcap (MIM, preset to vdd)
                  |                        +-- vwin -> vc_lo, vc_hi
                  +-> fanout buffer -> lclk (logic clock; a dummy buffer on t8's tapbuf)
   t0..t7 -> combiner -> outbuf -> clk_out (0.5 pF);  combiner -> div2 -> clk_div2
   tapbuf(t0, t2, t3, t5, t8) -> phsamp -> early, late, hm2, hm3
```

## 2. Results

Every figure below comes from ngspice on the schematic netlists (no layout is drawn yet), through `signoff`, on
20 December 2026; none comes from the model, which is not built yet. The loop figures come from the loop bench at each
corner, in a whole `signoff run` on a clean clone; their edge analysis was run again on the same waveforms after the
hold window was corrected to end before the first cycle that the step moves. The block figures come from the bench
named before the dot, in the same run or, for the comparator and delay-line benches, in `signoff sim` runs of the
committed benches. A row that is missed stands in `signoff/pending` with its reason. The model and logic rows are not
built yet.

| Row | Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| fout_low | vcdl.fout_low_mhz | ≤ 300 MHz | 214.2 | 176.5 | 268.5 | met |
| fout_high | vcdl.fout_high_mhz | ≥ 600 MHz | 737.8 | 645.8 | 876.2 | met |
| band_overlap | vcdl.overlap_min_pct | ≥ 10 % | 31.1 | 16.8 | 44.1 | met |
| pdcp_static_error_corners | pdcp.static_error_ps | ±30 ps | 1.1 | 0.7 | −2.6 | met |
| pdcp_error_low, _high | pdcp.static_error_low_ps, _high_ps (0.2 and 0.8 vdd) | ±30 ps | 0.6, −3.4 | 3.6, −8.9 | −1.5, −3.1 | met |
| pdcp_static_error | pdcp.static_error_ps, 30 samples, mean ± 3σ | ±30 ps | −23.6 to 23.4 (σ 7.8) | | | met |
| output_cycles | combiner.cycles_per_ref, duty 25 and 75 % | 4 | 1, 1 | 1, 1 | 2, 1 | missed |
| spur_mismatch | combiner.spur_dbc, 30 samples | ≤ −35 dBc each | worst −31.5 (12 of 30 above) | | | missed |
| divider_fmax | div2.fmax_mhz | ≥ 720 MHz | 4000 | 3500 | 4000 | met (top of the sweep) |
| lock_typical | loop.locked | 1 at tt | 1 | | | met |
| lock | loop.locked | 1 | 1 | 1 | 1 | met |
| static_error | loop.static_error_ps | ≤ 20 ps | 20.2 | 15.9 | 17.1 | missed at tt |
| spur | loop.spur_dbc | ≤ −35 dBc | −26.5 | −28.9 | −26.0 | missed |
| duty | loop.duty_pct | 45 to 55 % | 50.8 | 52.5 | 49.7 | met |
| power | loop.power_mw | ≤ 6 mW at tt | 4.05 | (3.70) | (4.48) | met |
| sampler_errors | phsamp.phsamp_errors | 0 | 0 | 0 | 0 | met |
| sampler_threshold_early, _late | phsamp.delta_early_ps, delta_late_ps | 40 to 150 ps | 78, 78 | 110, 110 | 62, 62 | met |
| window_low_error, _high_error | vwin.low_error_mv, high_error_mv | ≤ 50 mV | 20.1, 19.0 | 19.2, 18.0 | 21.0, 19.9 | met |

The stretch rows are missed at tt: static error 20.2 ps against 8 ps, power 4.05 mW against 4 mW. Every loop
corner locks from a start about 195 ps from lock, with early, late, hm2, hm3, vc_lo and vc_hi low through the hold
window. The loop runs at ss and ff took 23 and 26 minutes, and tt 25 minutes, on a machine running CI's other
benches beside them.

At tt the closed loop starts 194 ps from lock (line too fast), comes within 25 ps of its final error in about 15
cycles, creeps for another 50, and drifts by 1 ps over the 16 cycles before the step. The 100 ps step settles from
90 % to 10 % in 27.6 cycles, so the loop gain is about 0.08 a cycle. The comparator pins balance 5.8 ps apart while the taps, where
the combiner's inputs switch, sit 20.2 ps apart, so most of the static error comes from the unequal edges of t0 and
t8 through their tap buffers. Stage 8 runs slower than stages 1 to 7, and the loop, forcing D = T, gives the other
stages a shorter delay; this sawtooth sets the −26.5 dBc spur at k = 1. A separate tt run of the loop bench, on a machine running
about ten other simulations, took 38 minutes.

![Tuning curves](doc/plots/tuning.png)

![Lock transient at tt](doc/plots/lock_transient_tt.png)

## 3. Ports

The analog core `dll_core` (spice/dll_core.sp) has the ports below. The logic (dll_ctrl) that drives band, preset and
en is not written yet; the benches drive those pins through kit buffer cells.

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

## 5. Use

Both commands set up what they need on a fresh machine of this kind when run through `.ci/run`, which installs the
Debian and Python packages, builds every netlist from its xschem schematic and calls `make test`.

| Command | What it does |
|---|---|
| `make run` | The closed loop on transistors at typical, its figures, and the plots `doc/plots/tuning.png` and `doc/plots/lock_transient_tt.png` |
| `make test` | pytest on the measurement code, then `signoff run signoff/dll.toml`, whole, then the pending list |
| `make sim BENCH=vcdl CORNER=ss` | One bench at one corner |
| `make dev` | The development loop on behavioural stand-ins (outside sign-off) |
| `bash .ci/run` | Installs, builds and runs `make test`, as CI does |

Python packages come from `requirements.txt` (numpy, scipy, matplotlib, pytest). ngspice 45, xschem, the sky130A
kit and `signoff` come with the machine.

## 6. Files

| Path | Contents |
|---|---|
| xschem/ | One schematic a leaf cell, with the reason for each size beside the device |
| spice/vcdl.sp, spice/dll_core.sp | Hand-written levels above the leaf cells, with estimated wire loads (cw_*) |
| benches/ | ngspice decks of the block benches, the loop bench script, and the development deck under dev/ |
| dllx4/ | Measurement code (edges, static error, spur, duty, power) and plots |
| tests/ | pytest tests of the measurement code; self-made inputs in tests/cases/ |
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