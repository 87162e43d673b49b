# inbuf: output cycles lost at 25 % and 75 % reference duty

## Cause
The line carried the reference's own high or low time. At 25 % duty and 150 MHz the 1.67 ns pulse lasts two stage
delays, which is the full swing time of a starved node, so it shrank at every stage and was gone before t7. The
combiner bench gave 1 output cycle a period at tt and ss and 1 or 2 at ff.

## Fix
inbuf forms the line's input pulse. A kit flip-flop toggles on each rising reference edge and is reset for about
0.4 ns when t2's tap buffer rises, so the pulse lasts 3D/8 plus the reset path whatever the reference duty (about
2.9 ns at 150 MHz and 5.4 ns at 75 MHz). The reset comes from t2 and not from t4 because inbuf's stage copy already
puts one stage delay between the set and t0. t2 therefore lies 3D/8 after the set and the reset stays ahead of the next
set up to D = 2T, so a lock to 2T still carries one pulse a period for the harmonic check. A reset from t4 would
arrive at 5D/8, after the next set at D = 2T. If no reset arrives within a period, the next rising reference edge
toggles the pulse low, so a stalled line cannot hold its own input high.
