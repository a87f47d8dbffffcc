# Input mux layout: nfet stubs dropped on the pfet's strip pitch

## Symptom

The first cut of the input mux failed DRC with metal2 spacing errors beside every nfet (0.10 um against 0.14 um), and metal1 area errors under each pfet. LVS matched anyway.

## Cause

Each leg's pfet (L = 0.35) and nfet (L = 0.15) shared one set of stubs, placed on the pfet's strips as in the core's CH1, where both devices have the same length. The longer pfet's strips lie 0.64 um from the leg's axis and the nfet's 0.475 um, so the stubs landed beside the nfet's outer strips, close to its gate stub, and touched them only through the via's metal1. The pfet's lower gate pads were left bare.

## Fix

Each device has its own stubs on its own strips, joined on metal2 at the track, and the pfet's lower pads are joined by a gate bar like the upper ones.
