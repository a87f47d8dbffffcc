# Core layout: driver tracks on the mirror's phase trunks

## Symptom

After CH1's channel grew by two shield tracks, LVS merged phi1b with phi2 and phi2 with phi1, although DRC stayed clean.

## Cause

The drivers sit below CH1, so they moved down with it, and two of their output tracks came to the heights of the phase trunks of CH3, which run from the same risers towards the core. A driver track reaches right to its riser and a trunk reaches left to its own, and the risers of phi1b and phi2b lie right of those of phi1 and phi2, so the two tracks overlapped for about 1.5 um.

## Fix

CH3's trunks now start from two risers of their own, right of every driver track, that take phi1 and phi2 off CH1's trunks. No track of one net overlaps a track of another at the same height.
