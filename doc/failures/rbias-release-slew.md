# rbias: stage currents settle 92 ns after a release from preset at ss, −40 °C

## Cause
The crossings run of 21 December 2026 (commit 7886ffa, schematic) gave settle_ns = 91.7 at ss_cold, 74.9 at ff_hot
(60.7 at 1.89 V), 59.5 at tt_rc_high and 47.7 at tt_rc_low, against 20 ns. The row is missed at tt, ss and ff as well.
At ss_cold and ff_hot the worst case is the release from preset, where vctrl falls from vdd to 0.8 vdd at 10 mV/ns,
and at tt_rc_high and tt_rc_low it is the 10 mV step at 0.2 vdd, the case that the pending list already describes.

A rerun of the release case at ss_cold, with the waveforms kept, shows the V-to-I amplifier slewing. When vctrl stops
at 200 ns the resistor node x is still 100 mV above it (1.469 V against 1.368 V), and it closes at about 1.5 mV/ns.
The amplifier's output o moves only 25 mV in the next 60 ns, and the stage currents follow x. The NMOS current settles
to 2 % at 88 ns and the PMOS current at 92 ns. The amplifier runs on a tail current taken from the floor reference,
which is 18 % lower at ss, −40 °C than at ss, 105 °C, so the slew is slowest at this crossing.

## Fix
Proposed: a faster path from vctrl to the stage currents during large moves, for example a tail current that rises
with the input difference (an adaptive or class-AB input stage). The 10 mV steps, which set the figure at tt_rc_high
and tt_rc_low, still need a faster vbp path (the pole near 25 MHz that the pending list records). The row is not
eased.
