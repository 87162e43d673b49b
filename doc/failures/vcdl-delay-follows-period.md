# Delay line: settled delay moves with the reference period

## Cause
With the line in open loop at a fixed vctrl, the settled delay depends on the period of the edges that travel in it. At tt, band 0 and vctrl = 0.9 V, D settled at 7.25 ns with a 6.70 ns period and at 6.77 ns with a 7.21 ns period, so dD/dT is close to −1 there. Near lock two launches are in the line at once, and their edges couple through vbp and vbn, which carry only wire capacitance. The delay-line bench times single edges after two launches and read 6.60 ns at the same point, so neither its tuning curve nor an open-loop delay at an arbitrary period is the delay that the loop sees.

The effect also sets the loop gain. In lock the period is fixed, so the gain follows dD/dvctrl at that period, which is (1 − dD/dT) times the slope of the curve of lock points.

## Fix
Not fixed in the circuit yet. The model bench takes each point of the tuning curve that the loop can lock to within 5 % of D = T and moves it onto D = T with the dD/dT that its line-step run measures at the 150 MHz lock point (line_period_sensitivity). A point faster than any lock is taken at the shortest lock period, 5.33 ns, because far from D = T the slope changes sign. A run at that lock point read D = 7.16 ns at T = 6.67 ns and 7.23 ns at 1.04 T, a slope of +0.25 against the −0.94 seen at 0.9 V, so the slope changes sign within half a nanosecond of D − T and one figure cannot stand for the curve. The loop gains therefore come from the slope of the curve of lock points, and the loop bench's 100 ps step comparison is the check on them. Decoupling vbp and vbn should remove the effect.
