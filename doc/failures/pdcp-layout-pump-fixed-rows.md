# pdcp pump layout: the bias-mirror row kept its fingers when the schematic thinned the mirror

## Cause
The pump's script drew every row from sizes and nets written into the script, not from the netlist. Its bias-mirror
row was one 34-finger cell whose gates were wired by finger number (1 to 4 on nb0 for MN80, 5 to 12 on nb for MN40,
13 to 20 on nb1 for MN81, 21 to 32 on nb for MN72). The fault that thins MN40, MN80 and MN81 in the schematic (to 2, 1
and 2 fingers) therefore left the drawing as it was. With pdcp's layout key in signoff/dll.toml, the patched copy
failed its LVS match (MN40 W=2 in the schematic and W=8 in the layout, MN80 W=1 against 4, MN81 W=2 against 8; the
layout of commit 5fd3053 with the fault applied), so the model bench could not simulate the fault on the drawn block.

## Fix
The pump's rows now take their finger counts, widths, lengths and nets from the netlist that pdcp.tcl reads. A
matched row is given as its devices and a placement rule (each device's fingers together, or a motif such as ABBA
repeated while fingers are left), and the script works out the stripes, the gate bars and the end dummies from the
netlist; a drain net with an odd number of fingers goes to an end of the row, where its dummy takes that net. The
mirror family MP40 to MP42 keeps its hand-set sequence over three rows, and the build stops with a message when a
device of the netlist is not drawn with all its fingers. The unpatched layout came out the same shape for shape. With
the fault applied, the bias-mirror row has 19 fingers: a dummy on pbig, the five pbig fingers of MN80, MN40 and MN81
(an odd count, so the row starts on a pbig stripe), MN72's 12 fingers and a dummy on vss. The patched copy is DRC
clean and matches in LVS, and the model bench at tt on its extraction (`signoff sim signoff/dll.toml model --corner
tt`) printed k_min = 0.0132 (band 3, vctrl 1.242 V) against the limit of 0.03.
