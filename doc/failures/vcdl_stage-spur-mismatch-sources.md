# vcdl_stage: no single device set the worst mismatch spur

## Cause
With the NMOS starve device at W 24 L 1, 4 of 30 samples of the combiner bench stayed above −35 dBc (worst −32.62 dBc,
sample 17, CI run of 2e499e9). The current spread of that device was taken to be the cause. The kit's models apply
a device's threshold mismatch as AGAUSS/sqrt(l·w·mult), and mult enters nothing else, so an instance with mult = 1e12
keeps its draws in order but loses its mismatch. Sample 17's deck was rerun in ngspice with the signoff start-up
file, with one group of devices at a time freed of mismatch in every stage (or in the combiner), and measured by
benches/combiner_post.py. The unchanged deck gave −32.62 dBc again. Kit standard cells and the MIM capacitors keep
their mismatch in every run.

The table below lists the sideband and the rising output edge errors at 150 MHz of those runs.

| Mismatch removed from | Spur (dBc) | Edge errors at taps 0, 2, 4, 6 (ps) |
|---|---|---|
| none | −32.62 | 0, −16.3, −17.8, 0.9 |
| starve NMOS (MNS) | −33.87 | 0, −16.8, −9.3, 2.4 |
| starve PMOS (MPS) | −32.63 | 0, −16.2, −17.7, 0.9 |
| restoring inverter (MPR, MNR) | −32.38 | 0, −16.4, −17.1, 2.4 |
| input switches (MPI, MNI) | −36.01 | 0, −7.5, −15.3, −1.0 |
| every combiner device | −33.99 | 0, −15.1, −15.9, −1.2 |
| every device outside the stages | −34.03 | 0, −14.9, −15.7, −0.9 |
| every device outside the combiner | −38.84 | 0, −8.1, −6.2, 2.2 |

The starve NMOS, the input switches and the combiner each move a few picoseconds, and the sample is bad because they
add up at taps 2 and 4. The starve PMOS does not time a rising tap edge and does not matter. The tap 2 error also
sits on the line's own pattern, which was 0, −6.5, −4.0, 0.6 ps without mismatch.

## Fix
The NMOS starve device is at W 12 L 2 (0.27 % current spread instead of 0.57 %) with its vbn replica leg at 8 I, which
also cuts the line's own pattern to 0, −3.2, −3.4, 1.2 ps (−45.5 dBc). The combiner bench at tt with 30 samples
(`signoff sim signoff/dll.toml combiner --corner tt --samples 30`, schematic, the cells of this release (W 12 L 2, vbn leg at 8 I), 21 December 2026) now
gives a worst sample of −35.12 dBc (sample 17, at 150 MHz), a median of −41.1 dBc against −37.4, and no sample
above −35 dBc. Two samples lie within 1 dB of the limit (17 and 9, −35.94 dBc), so the row holds with little margin.

The table below repeats the test on sample 17 on those cells.

| Mismatch removed from | Spur (dBc) | Edge errors at taps 0, 2, 4, 6 (ps) |
|---|---|---|
| none | −35.12 | 0, −11.8, −12.4, 1.9 |
| input switches (MPI, MNI) | −39.39 | 0, −4.4, −10.4, 0.5 |
| starve NMOS (MNS) | −35.81 | 0, −12.1, −8.3, 2.8 |
| every combiner device | −37.09 | 0, −10.6, −10.5, −0.2 |

The input switches (MPI W 4 and MNI W 2, both at L 0.15) now set most of the tap 2 error and are the next device to
size for matching.

## Status
Closed for the row: these cells are merged into this release (21 December 2026). The combiner's 30 samples at tt give
a worst of −35.12 dBc, so the margin is 0.12 dB; the input switches are the next device to size if it must grow.
