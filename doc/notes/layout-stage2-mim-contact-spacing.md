# Stage 2 layout: XC1's contacts too near XC2's plate

## Symptom

The first DRC run of the drawn stage 2 gave about 1000 places of cap2m.11 (MiM2 cap spacing to unrelated metal 4 under 1.34 um) in Magic, along the inner edges of both Cc columns.

## Cause

Each unit stacks a cap_mim_m3_2 on a cap_mim_m3_1 of the same size. With the two plates centred on each other, the generator's metal-4 contact strip for XC1's bottom plate (OUT) lies 1.14 um from XC2's plate, whose bottom plate is zero. The metal 4 that joins the two columns' OUT strips was as close.

## Fix

XC1 is placed 0.25 um towards its contact strip under each XC2, and the OUT metal 4 in the middle is narrowed to match, so both clear XC2's plate by 1.39 um. The plate order and the unit sizes are unchanged.
