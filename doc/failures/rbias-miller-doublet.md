# rbias: copied current overshot and then crept after a vctrl step

## Cause
The amplifier was compensated by a Miller capacitor (0.48 pF and 20 kOhm) from o onto the resistor node x. After a step of vctrl the capacitor was charged through MX, so the copied current jumped to about twice its step and then settled with R times CC, about 50 ns. The stage currents reached 2 % of a 10 mV step only 130 ns after it, slower than the 90 ns time constant of the loop, which is the slow part of the correction seen as a creep in the first loop.

## Fix
The Miller capacitor is removed. Every bias leg now takes its current straight from o (copies of MX and MPF), so the gates of those copies load o and set the dominant pole there, and the amplifier tail and folded branches carry four times the current to keep the unity-gain frequency. After a 10 mV step the NMOS stage current settles in 17 to 31 ns at tt. The PMOS stage current follows vbn through the vbp replica, a second real pole near 25 MHz, and settles in 38 to 56 ns (50 to 70 ns at ss). No overshoot is left, so the loop model can carry the bias as two real poles without a zero.
