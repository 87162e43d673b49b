# Loop: t8's slower edge puts the taps about 2 ps apart behind balanced pins

## Cause
In lock the comparator balances its pins (p0 and p8), and the taps sit apart by the difference of the two tap-buffer
delays. t0 comes from inbuf's copy stage, which is driven by a sharp reference edge, while t8 comes from stage 8 at
the end of the line. In the loop the rise of t8 (20 to 80 %) is 6 to 10 ps slower than that of t0, and its tap
buffer is slower by 1.8 to 2.5 ps. The comparator bench drives t8 through two stages from a kit buffer, so its t8
edge is only 3 to 4 ps slower than t0 and its tap buffers differ by about 1 ps.

The table below gives both at the loop's lock point. The loop figures are from the hold windows of the loop bench
runs on commit 370cd1b. The bench figures are from ngspice runs of a copy of the comparator bench deck (main's
comparator, schematic) that runs only its first point, moved to the loop's lock vctrl and band code, and writes out
the taps and pins (22 December 2026). The bench's pin balance is its tap balance less its tap-buffer difference.

| Corner, code, vctrl | t8 edge slower than t0, loop | bench | Tap buffers, loop | bench | Taps, loop | bench | Pins, loop | bench |
|---|---|---|---|---|---|---|---|---|
| tt, 0, 0.747 V | 9.6 ps | 4.3 ps | 2.53 ps | 1.22 ps | −3.56 ps | −2.42 ps | −1.03 ps | −1.20 ps |
| ss, 0, 1.081 V | 6.4 ps | 3.3 ps | 1.80 ps | 0.92 ps | −5.56 ps | −3.28 ps | −3.76 ps | −2.36 ps |
| ff, 1, 0.862 V | 10.0 ps | 4.0 ps | 2.37 ps | 1.11 ps | −5.36 ps | −5.50 ps | −2.99 ps | −4.39 ps |

At tt the pins agree within 0.2 ps, so there the whole difference at the taps is the tap buffers'. At ss and ff the
pins differ by 1.4 ps, with opposite signs. Held offsets of ±10 ps instead of ±40 ps moved the bench by 0.02 ps at
ss and 0.09 ps at ff, so the bench's interpolation is not the cause.

With two more stages ahead of the bench's stage 7, loaded like taps, the bench comes closer to the loop. The next
table gives the same figures for that deck.

| Corner | t8 edge slower than t0 | Tap buffers | Taps | Pins |
|---|---|---|---|---|
| tt | 6.9 ps | 1.88 ps | −2.94 ps | −1.06 ps |
| ss | 4.7 ps | 1.39 ps | −3.74 ps | −2.35 ps |
| ff | 6.6 ps | 1.74 ps | −4.74 ps | −3.00 ps |

Its pins then agree with the loop's within 0.03 ps at tt and ff, and its taps within 0.62 ps there. At ss the pins still
differ by 1.4 ps, which was not traced.

## Fix
Not made yet. The comparator bench would see most of the skew with the longer stage chain ahead of t8, but the whole
bench failed on that deck (`signoff sim` of the bench at tt, ss and ff with 30 samples, 22 December 2026): 12 of the
30 samples and the ss run printed no figure for code 3 at 75 MHz, and the ss run none for 0.2 vdd either, so the
chain was not kept. The cause was not traced. The four stages take about half a 75 MHz period at code 3, which the
bench's skew passes may not allow for. The circuit would lose the
skew if t0's edge matched a line stage's, for example through a copy stage in inbuf that is driven by a stage-like
edge.
