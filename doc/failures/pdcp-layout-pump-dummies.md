# pdcp pump layout: end dummies on the gate bar stayed in the netlist

## Cause
The first pump layout tied the gates of the end dummies of the large mirror rows to the row's gate bar, while their
source and drain sat on the supply. Such a finger (vdd, pbig, vdd on the mirror family, vss, ndrv, vss on MN41/MN42)
is not shorted, so LVS of the pump cell alone kept extra pfets on (vdd, pbig, vdd) and (vdd, bpt, vdd) and an extra
nfet on (vss, ndrv, vss). Only a finger whose drain, gate and source share one net is dropped as a dummy.

## Fix
The gate bars now stop one finger short of each end, and every end dummy has its gate pad tied to its outer stripe,
so its drain, gate and source are on one net. The pump cell alone then matched the schematic's 69 devices, and the
whole pdcp passed signoff's LVS.
