# Core layout: tap contacts at the ring corner after the cascode redraw

## Symptom

The first redraw of the W96 L6 cascodes widened the PMOS ring to a half-width of 24.3 um. `signoff run signoff/groca_core.toml --only drc,lvs` then failed licon.2 (contact spacing under 0.17 um) in 4 places in the kit's KLayout deck and 6 in Magic, all where the two straight n-taps end on the ring's sides.

## Cause

Magic centres the contact cuts of a tap strip on the strip at a 0.34 um pitch, so where the last cut lands depends on the strip's length. At a ring 48.6 um wide the end cuts of each tap line came about 0.16 um from the cuts in the ring's side. At the old 46 um ring they happened to clear it.

## Fix

The ring's half-width is now 24.4 um, which leaves about 0.26 um between the cuts. Note that any later change of the ring's width must be checked for the same clash.
