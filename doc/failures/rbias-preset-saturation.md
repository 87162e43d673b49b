# rbias: slow start and slow release from preset

## Cause
With vctrl at vdd (preset) the amplifier cannot place vdd across R, so MX entered triode and o fell to 0.07 V (tt). Every copy of MX then ran far above its working current, and after the release of preset o had to slew back by about 0.9 V on its own gate load. The bias nodes took 1.1 us to settle after a supply ramp with vctrl at vdd, and the stage currents settled 230 ns after vctrl came back to 0.8 vdd.

## Fix
An NMOS diode (W = 2, L = 0.5) from x to o holds o about one threshold below x, so MX stays at the edge of saturation in preset and o starts near its working level. It is 0.5 V from conduction at 0.8 vdd and leaks under 20 nA there (ss). o now stays at 0.73 to 0.84 V in preset over the corners, the bias settles within 0.56 us of the start of a supply ramp, and after a release the stage currents settle within 52 ns of vctrl reaching its value at tt (72 ns at ss).
