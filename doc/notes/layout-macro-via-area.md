# Macro layout: via stacks under the least metal-3 area

## Symptom

DRC found 17 metal-3 areas under 0.24 um2, at every interface cell pin brought up to metal 4 and at the stacks that join the rows' rails to the supply straps.

## Cause

A stack from metal 1 to metal 4 leaves on metal 3 only the landing of via2 and via3, 0.42 by 0.33 um, about 0.14 um2. In the blocks every via3 lands on a track, so the case had not come up.

## Fix

Each stack that only passes through metal 3 gets a metal-3 pad of 0.82 by 0.3 um. The pad lies along the row, so it keeps its space to the controller's lines that run above the top row.
