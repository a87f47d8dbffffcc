# CH3 overlap shifted the output

## Symptom

In the closed-loop transient at tt (gain 100, 1 mV at amp_in, nominal devices) OUT settled 54 mV above VREF instead of 100 mV, an input-referred error of -0.46 mV.

## Cause

CH3 was first gated like CH2, by the opposite phases, so both of its paths conducted during the 9 ns gap. That shorts out1 (0.6 V) to the diode node (0.9 V) at every edge. About 0.2 pC flows into out1 per edge, which at 240 000 edges a second is 58 nA, and 58 nA over gm1 is the 0.46 mV we saw.

## Fix

CH3 is now break before make, gated by phi1 and phi2 like CH1. During the gap the diode node holds the charge that the cascode delivers, and the mirror gives the same charge back to out1 once it reconnects, so the error cancels. CH2 keeps its overlap, because shorting the two folding nodes, which sit at the same voltage, costs nothing and keeps them from floating.
