# pdcp bench: edges paired by count lost their partners with the pulse-forming inbuf

## Cause
The comparator bench took the sixth, eleventh and fifteenth rising edges of t0 and t8 and paired them by count. Once
inbuf formed its pulse with a flip-flop, the flip-flop's power-up state could swallow the first reference edge, so
t0 carried one edge fewer than t8. The pairs were then a period apart, the skew calibration was off by a period, and
the later measures fell past the end of the run ("alterparam skew=" with no value at tt).

## Fix
Every edge is now picked by time: t0's edge as the first after the reference edge that launches it, and t8's as the
first after half a period before that t0 edge. The runs were lengthened by one period so the last t0 edge stays
inside them at 75 MHz.
