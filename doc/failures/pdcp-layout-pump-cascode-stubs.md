# pdcp pump layout: the wider up cascode shorted the replica amplifiers' stubs

## Cause
MP44 and MP45 went from two to eight fingers of W 8 L 0.5, which moved every device to the right of MP44 in the small
pfet row by 4.74 um while the nfet row under it kept its place. The replica amplifiers of the two rows share the
channel between them, and their metal2 stubs came within 0.26 um of each other (ebr against far, rep against ebr,
vctrl against far, near x = 66 um). The build warned of six metal2 clashes, DRC found 26 metal2 spacing errors, and
LVS merged rep, dar, dbr and five more nets into one.

## Fix
MN43 and the devices after it in the nfet row move right by the width that MP44 gained over MN44, so both rows keep
their earlier columns. The build reports no clash, and DRC and LVS pass (`signoff run signoff/pdcp.toml --only
drc,lvs`).

## Status
Not in the product. This fix was held by commit f999204 (branch extracted-comparator, with the resized front end, the
wider up cascode and the model change together). Its clean-clone CI run was stopped 48 minutes into its sign-off,
because at the pace of that run it could not end within the session, and its model bench had raised the pump's
charge gain by about 65 % at tt, which put loop_gain_max at ff at risk before the run reached it (failure note "pdcp:
the repaired comparator's CI run was stopped, and its pump gain rose"). The schematic, layout and benches of the
product are those of the previous release.
