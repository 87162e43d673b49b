# rbias: a second DC solution with the resistor node near -400 V

## Cause
The V-to-I resistor R was res_xhigh_po, whose model carries a voltage coefficient that turns its current around far outside the supply. With vctrl held at 1.44 V (tt) or 0.342 V (ss), the DC solution started from the default guess landed on x = -398 V, o near 0 V and vbn at 1.32 V, which is the false point the comparator bench hid with a .nodeset and the combiner bench met near vctrl = 0.97 V. No supply ramp reaches it, because it is not a state of the circuit.

## Fix
R is res_high_po_0p35 with L = 101 (101 kOhm at tt, 116 kOhm at ss, 86 kOhm at ff, as before), whose model is linear. DC solutions from five initial guesses now agree within 0.1 mV at every corner from vctrl = 0 to vdd, and the .nodeset is gone from the comparator bench. The rbias bench counts any DC solution that differs from the state reached by a supply ramp.
