# pdcp: idle node and current balance lagged vctrl after a release from preset

## Cause
The idle-branch buffer has tail currents of two nb and two pb units and a 1.1 pF Miller capacitor, so it slews at only a few mV/ns. When vctrl falls from vdd at 10 mV/ns, as the pump moves it after preset is released, the idle node trailed vctrl by up to 0.84 V at tt (0.98 V at ss), and the up and down currents departed from their final balance by up to 65 uA while the replica amplifier caught up. After a 10 mV step the pump currents settle in 80 to 265 ns.

## Fix
Not made yet. The pump currents only scale the loop gain, so their slow settling does not add a pole to the loop, but each switch of the steering pair during acquisition shares the charge of the distance between idle and vctrl. The buffer needs slew current near the pump current, or a clamp that keeps idle close to vctrl during large moves.
