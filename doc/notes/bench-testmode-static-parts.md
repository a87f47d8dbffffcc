# TM=10 gain from operating points: two parts in one reading

## Symptom

The divider's short deck read 39.995 dB at tt on the nominal circuit, but over 30 mismatch samples at ss_cold it gave 21.5 to 50.2 dB, and 11 samples gave no figure at all (log10 of a negative step).

## Cause

The first deck had one copy of the amplifier for each select and chopper phase, and took the step as the difference of two copies' outputs. With mismatch, each copy is its own part, so the reading held the difference of two parts' offsets, 100 times larger than the 1 mV step.

## Fix

One copy for each chopper phase, with both selects driven from one swept source, so the two points of the step are the same part. Over the same 30 samples the gain is 39.979 to 40.015 dB.
