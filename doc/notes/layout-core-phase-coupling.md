# Core layout: phase coupling not equal on both sides

## Symptom

The first clean extraction gave phi2 2.02 fF to inn but 1.26 fF to inp, phi1 0.57 fF to xa but 0.10 fF to xb, and phi2 0.38 fF to nb against 0.29 fF to na. In a chopper the difference is injected as a signal at every edge.

## Cause

Three routes were lopsided. In CH1's channel the phi2 branch lay on the track next to inn. In CH2's channel the trunks ran below the switches' own tracks, so the xa stub of the left half crossed them and the xb stub of the right half, beyond the end of the trunk, did not. In the mirror's channel the trunks, which end on the axis, crossed the metal4 join of nb on the left but not that of na on the right.

## Fix

CH1's channel has a grounded track between each pair of phase tracks and the signals, with amp_in and fb next to the shields and inp and inn in the middle. CH2's trunks run on the top tracks of its channel, above every stub. Every trunk runs past the axis as far as it came over the left half, so that it crosses the same wires of both halves. The couplings to inp and inn now agree within 0.06 fF for every phase, to na and nb within 0.02 fF, and to xa and xb within 0.13 fF.
