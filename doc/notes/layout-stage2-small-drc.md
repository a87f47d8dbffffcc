# Stage 2 layout: metal-3 area at the via stacks and metal-5 gaps

## Symptom

The same first DRC run gave m3.6 (metal-3 area under 0.24 um2) at 4 places in KLayout's deck and 12 in Magic's, and m5.2 (metal-5 spacing under 1.6 um) at 4 and 8, the latter at the outer edge of each Cc column between units.

## Cause

The via stacks from metal 1 to metal 4 at the zero resistor's ends and at the vbp filter's ends kept only the landing metal 3 of via2 and via3, which is about 0.13 um2. The generator's metal-5 strips for XC2's bottom contacts stop 16 um either side of each unit's centre, so at a pitch of 32 um the strips of neighbouring units nearly met.

## Fix

Each via stack has a 0.5 um square of metal 3, and each column's XC2 contact strips are joined into one strip over the column's full height. Both decks are clean.
