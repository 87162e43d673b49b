# rbias: a second DC solution with the resistor node near -400 V

## Cause
The V-to-I resistor R was res_xhigh_po, whose model carries a voltage coefficient that turns its current around far outside the supply. With vctrl held at 1.44 V (tt) or 0.342 V (ss), the DC solution started from the default guess landed on x = -398 V, o near 0 V and vbn at 1.32 V, which is the false point the comparator bench hid with a .nodeset and the combiner bench met near vctrl = 0.97 V. No supply ramp reaches it, because it is not a state of the circuit.

## Fix
R is res_high_po_0p35 with L = 101 (101 kOhm at tt, 116 kOhm at ss, 86 kOhm at ff, as before), whose model is linear. The rbias bench counts every DC solution, from four initial guesses at vctrl = 0, 0.5 vdd, 0.8 vdd and vdd, that lies more than 2 mV from the state reached by a supply ramp. The earlier cell lands on x = -398 V from each of those guesses at 0.8 vdd (tt), and the present one gives none at tt, ss and ff. The .nodeset is gone from the comparator bench.
