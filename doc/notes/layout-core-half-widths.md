# Core layout: gate wires inside the strips

## Symptom

The first extraction of the drawn core merged inp, inn, phi1, phi2, nd and out1 into one net of 63 terminals, and ng into VSS. With metal alone (no poly or diffusion) the nets were apart, so the short was in metal1.

## Cause

The script finds a device's pads from its width, as `$w / 2`. Tcl divides integers as integers, so for W = 5 (the CH1 nfets) and W = 1 (the mirror and CH3) the pads were placed 0.5 um too far in, and the metal1 jogs to the gate vias ran across the source and drain strips. The wider devices (W = 12, 8, 4, 2) came out right, which hid it on the first look.

While checking the pads we also found that the kit's generator spaces short fingers (L = 0.15, two or more fingers) at 0.48 um, not at L + 0.29 as for the long ones. The strip vias had landed 0.04 um off centre, still on the strips.

## Fix

Every half width is now `$w / 2.0`, and the finger pitch is L + 0.33 for short fingers side by side. LVS then matched apart from the dummy ties (see layout-core-dummy-ties.md).
