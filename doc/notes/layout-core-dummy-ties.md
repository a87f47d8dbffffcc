# Core layout: floating dummy gates

## Symptom

LVS found three nets too many, each a single gate: the dummy fingers at the right-hand end of the input pair's upper row and of the upper row of top sources, both tied on the lower side of their row.

## Cause

A dummy's gate pad is tied to the outer strip by two metal1 rectangles, one up or down from the strip and one along the pad. On the lower side the vertical one stopped at the top edge of the pad, and at the right-hand end the horizontal one began at the strip's edge, so the two met at a corner only, which is no connection. The left-hand ends overlapped by the strip's width and worked.

## Fix

The vertical piece now runs to the far edge of the pad and the horizontal one starts at the strip's centre line. The three nets are gone, and the dummies (gate, source and drain on one net) are dropped by LVS as shorted.
