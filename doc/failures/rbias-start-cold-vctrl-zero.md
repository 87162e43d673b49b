# rbias: start-up at ss, −40 °C with vctrl at 0 takes 1046 ns

## Cause
The crossings run of 21 December 2026 (commit 7886ffa, schematic) gave start_ns = 1046 against 1000 ns at ss_cold,
which is ss at 1.71 V and −40 °C with high passives. The slowest state is vctrl = 0 (vbp within 2 mV at 1046 ns, vbn
at 966 ns), ahead of vctrl = vdd (819 ns), 0.8 vdd (675 ns) and 0.5 vdd (566 ns).

Two things add up at this crossing. The floor reference settles late, because the lvt PMOS diode needs 0.80 V of
source-gate voltage against 0.60 V at ss, 105 °C, so its current falls from 1.82 µA to 1.49 µA and pref settles only
at 444 ns. After that the V-to-I amplifier must bring its output o down by about 0.6 V into roughly 1.9 pF of PMOS
gate (224 µm² in XMX, XMXC and the three vctrl legs). With vctrl at 0 its native input pair, whose threshold is
+0.13 V here (−0.001 V at ss, 105 °C), pulls the tail node down to 6 mV. The tail device then leaves saturation and
the pair carries 0.78 µA instead of 7.9 µA at 0.5 vdd (5.0 µA at ss, 4.3 µA at tt with vctrl at 0), so o comes down
over about a microsecond and settles at 1.38 µs, and vbp follows it through the vctrl leg's PMOS. The operating-point
figures come from the DC solution of the same deck at vctrl = 0, 0.2 and 0.5 vdd.

## Fix
Proposed: keep the amplifier's tail current with vctrl near ground, for example with an lvt PMOS input pair beside the
native pair so that the input stage works from 0 V to vdd. A floor reference that does not depend on the lvt threshold
would also shorten the first 444 ns. The row is not eased. The vctrl = 0 state stays in the bench, because the pump
can pull vctrl near ground after a loss of reference.
