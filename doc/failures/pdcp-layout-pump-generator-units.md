# pdcp pump layout: the kit's device cells came out with rule violations

## Cause
The pump's script first set Magic to microns and internal snap, and then asked the kit's generator for its
transistor cells. The generator mixes box values given in the current units with values it works out in its own,
so the cells it drew in that state had overlapping contacts and slivers of diffusion. Magic's full rules found 1,104
violations in the first pump cell, all inside the device cells (licon.2, li.3, diff/tap.2, licon.11), while the same
cells drawn in Magic's default units were clean.

## Fix
The script now draws every device and capacitor cell in Magic's default units and lambda snap, switches to internal
units only for its own painting, and gives the caller's units back at the end. The pump cell then had no violation
in Magic's full rules, and every device cell is also clean on its own.
