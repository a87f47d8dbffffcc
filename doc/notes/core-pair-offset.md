# Input pair offset over budget

## Symptom

40 mismatch samples (tt_mm, seeds 1 to 40) gave sigma(Vos) of 1.07 mV before chopping, against 0.8 mV.

## Cause

The pair was 4 fingers of W = 20, L = 1 a side (80 um2). nfet_01v8_lvt shows about 6 mV um for Avt in the kit, so the pair alone gave 0.94 mV. The top sources add about 0.5 mV, and that share is fixed by the vbp unit (W = 4, L = 4) and its gm of 10 uS per uA.

## Fix

The pair fingers are now W = 48, L = 1.5 (288 um2 a side). gm1 stays near 130 uS since the devices remain in weak inversion. The same 40 seeds give sigma 0.78 mV.
