# Stage 2 layout: zero shorted to OUT through the metal-4 sheets

## Symptom

The first extraction of the drawn stage 2 found no cap_mim_m3_1 at all, and port OUT carried the cap_mim_m3_2 bottom plates and the zero resistor's end. Net zero was missing from the layout.

## Cause

Each Cc column joins its units' shared metal-4 plates into one sheet. The sheet's outer and inner edges were swapped in the script, so on both columns it reached over XC1's bottom-plate contact strip, which is OUT on metal 4. Every XC1 then had both plates on OUT and was dropped as shorted.

## Fix

The sheet now runs from 18.09 um on the side of XC2's contacts to 15.4 um on the side of XC1's, which leaves 1 um to the OUT strip. LVS then lacked only the metal-5 plates (see layout-stage2-via4-size.md).
