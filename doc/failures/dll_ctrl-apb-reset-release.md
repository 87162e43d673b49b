# dll_ctrl: first register write after reset lost

## Cause
presetn went through the same two-flop release as rst_n. pready is always high, so a write in the first two pclk
cycles after presetn rose completed on the bus while the register was still held in reset, and CTRL kept its reset
value. The fast-relock case wrote CTRL right after reset and found the bit clear.

## Fix
presetn is used as the bus gives it, already released on a pclk edge. Only rst_n, which is asynchronous to t0, keeps
the two-flop release.
