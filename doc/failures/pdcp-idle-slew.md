# pdcp: idle node and current balance lagged vctrl after a release from preset

## Cause
The idle-branch buffer has tail currents of two nb and two pb units and a 1.1 pF Miller capacitor, so it slews at only a few mV/ns. When vctrl falls from vdd at 10 mV/ns, as the pump moves it after preset is released, the idle node trailed vctrl by up to 0.84 V at tt (0.98 V at ss), and the up and down currents departed from their final balance by up to 65 uA while the replica amplifier caught up. After a 10 mV step the pump currents settle in 80 to 265 ns.

## Fix
Not fixed. The development deck benches/dev/pump_release.sp holds vctrl at vdd with en low, raises en at the release
and lets vctrl fall at 10 mV/ns to 0.2 or 0.5 vdd with the pump idle, at codes 0 and 3. On the schematic of commit
ebb84b2 at tt the idle node sits 46 mV from vctrl in preset, trails it by up to 851 mV after the release, and the up
minus down current departs from its final value by up to 102 uA at code 0 and 36 uA at code 3. Three changes were
simulated on copies of the netlist and not kept:

| Change | Preset gap (mV) | Trail (mV) | Balance departure (uA) | Why it was dropped |
|---|---|---|---|---|
| None (commit ebb84b2) | 46 | 851 | 102 | |
| Preset switch, pfet W 2 L 0.15 from idle to vctrl, gate on en | 39 | 842 | 102 | the buffer's own output holds idle off vctrl at the top rail, and the trail builds up during the fall, after en has risen |
| Input tails MN60, MP60 and the top current MN65 four times larger | 43 | 802 | 103 | the output sink still limits the fall |
| The same with the output sink MN72 at 36 nb units | 110 | 227 | 103 | idle rests 4.7 mV below vctrl at 0.2 vdd (0.9 mV before), and a 50 mV step of vctrl overshoots by 24 mV (16 mV before), so the damping that the ringing fix bought is partly lost |

The balance departure does not move with the idle buffer, because it follows the replica amplifier and the bias, not
the idle node. A buffer whose slew current follows the distance between idle and vctrl (a class-AB output stage) is
the next step.

## Status
Not in the product. This fix was held by commit f999204 (branch extracted-comparator, with the resized front end, the
wider up cascode and the model change together). Its clean-clone CI run was stopped 48 minutes into its sign-off,
because at the pace of that run it could not end within the session, and its model bench had raised the pump's
charge gain by about 65 % at tt, which put loop_gain_max at ff at risk before the run reached it (failure note "pdcp:
the repaired comparator's CI run was stopped, and its pump gain rose"). The schematic, layout and benches of the
product are those of the previous release.
