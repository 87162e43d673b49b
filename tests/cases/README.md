# Measurement test cases

Every file here is an input made by the project for the tests of `dllx4/measure.py` and
`dllx4/model.py`. None is taken from elsewhere.

The two waveform files were written by ngspice from `waveforms.sp`, a source-only deck with no
PDK. It drives a 1 V, 100 MHz sine on `a`, a 0 to 1.8 V pulse on `b` (10 ns period, 100 ps edges,
30 % high between the 50 % points) and a 1 kOhm load on a 1.8 V supply, over 20 ns with a 100 ps
maximum step. They are regenerated with `ngspice -b waveforms.sp` in this folder.

| File | Contents |
|---|---|
| waveforms_pairs.txt | `wrdata` with `wr_vecnames`, one time column before each vector |
| waveforms_single.txt | `wrdata` with `wr_singlescale` and no header |
| garbled.txt | the first ten lines of waveforms_pairs.txt with line 7 cut inside a number |

The answers that the tests expect follow from the sources. The sine crosses 0.5 V rising at
T/12 and falling at 5T/12, the pulse crosses 0.9 V at 1.05 ns and 4.05 ns in its first period,
and the supply delivers 1.8 mA, or 3.24 mW.

`model_params_tt.json` holds the loop model's parameters at tt: the tuning curve of every band
(line delay against vctrl), the pump charge against phase error, the loop capacitance, the window
thresholds and the sampler thresholds. It is generated. The present copy is the `model_params.json`
that the model bench (`benches/model.py`, `signoff sim signoff/dll.toml model --corner tt`) wrote
in the CI run of commit 2e499e9, from the schematic, with only its `source` entry reworded. The
model bench writes a file of the same form into its run folder at every corner, and this copy is
refreshed from the tt run when the circuits change. The logic bench places its window-edge lock
points from the thresholds in this file, so a refresh does not move them.
