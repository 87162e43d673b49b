# rbias: amplifier lost control above 1.2 V of vctrl

## Cause
The cascode bias of the folded stage came from a weak LVT diode (W = 0.5, L = 4), which put pcas near 0.6 V and held the folding nodes at about 1.1 V. The native input pair then left saturation once vctrl passed about 1.2 V, and vctrl/R stopped tracking at ss from 0.95 V.

## Fix
The cascode diode is W = 1, L = 1.5, which keeps the folding nodes about 0.3 V below vdd. The amplifier now holds vctrl across R within 3 mV from 0.2·vdd to 0.8·vdd at tt, ss and ff.
