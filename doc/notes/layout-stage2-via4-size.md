# Stage 2 layout: metal-5 plates left open

## Symptom

After the zero plate was mended, LVS still found one net too many: the metal-5 sheet over both Cc columns, holding every cap_mim_m3_2 top plate, was not joined to OUT.

## Cause

The script drew the via4 cuts between that sheet and the OUT metal 4 in the middle as 0.8 um squares, the size of the cut in GDS. Magic draws its via4 as the contact area, at least 1.18 um square, and wrote no cut for the smaller shapes.

## Fix

The via4 squares are 1.18 um, as the kit's MIM generator draws them. LVS matches.
