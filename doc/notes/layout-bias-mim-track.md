# Bias layout: timer track too close to the capacitor

## Symptom

The first DRC run of the drawn bias failed capm.2b_a in the KLayout deck (metal3 1.2 um from the bottom plate) and capm.11 in Magic (metal3 1.34 um from the MiM cap), both at the left edge of XCT1.

## Cause

The via3 that takes tc from its track up to the metal4 jog onto the top plate sat at x = 63.0 um, 0.86 um from the bottom plate's metal3. The tc track ran on to the via.

## Fix

The via moved to x = 62.3 um, with the jog starting there, which leaves 1.56 um to the bottom plate and 1.76 um to the cap. Both decks pass.
