# pdcp: mismatch spread at the ends of the tracking range

## Cause
At the ends of the tracking range one pair of steering switches runs in saturation: MN30 to MN33 at 0.8·vdd and MP30
to MP33 at 0.2·vdd. The source or sink node then sits a threshold voltage from the switch gate, so the threshold
mismatch of the switches moved the drain of the mirror behind them (MP41 or MN41), and through its output resistance the
pump current. The replica leg has its own switches, so the main and replica currents no longer matched. With the
window-edge points at their worst lock points (code 1 at 0.2·vdd and code 3 at 0.8·vdd, both at 75 MHz), 30
fixed-seed samples at tt read mean ± 3σ of −30.2 to +30.7 ps at 0.2·vdd and −42.2 to +29.8 ps at 0.8·vdd, against
±30 ps (schematic of commit e6523bc, comparator bench of commit 55515d1 with the window-edge points alone).

## Fix
Each mirror drives its switch pair through a cascode: MP44 and MN44 on the pump, MP45 and MN45 on the replica. Their
gates come from two weak-diode legs fed by one pb and one nb finger, so the cascode bias follows the pump current. In
operating points with vctrl held and the pump idle, the diodes keep MP41 at least 110 mV and MN41 at least 80 mV over
their saturation voltage at every corner and code from 0.2·vdd to 0.8·vdd, except for MP41 at 0.8·vdd and codes 0 and 1,
where the cascode leaves too little headroom (−70 mV at ss, code 0). The same samples then read −26.3 to +22.7 ps at
0.2·vdd, −27.5 to +19.7 ps at 0.8·vdd and −21.6 to +15.4 ps at mid-window (schematic of commit 4601409, comparator bench
of commit 55515d1, tt, 30 samples). Without mismatch the static error is −2.5, −1.8 and −5.1 ps at mid-window, −2.2,
−1.9 and −2.6 ps at 0.2·vdd and −2.7, −4.9 and −1.8 ps at 0.8·vdd at tt, ss and ff.
