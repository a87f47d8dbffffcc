# Core layout: latch-up distance in the wide arrays

## Symptom

The kit's KLayout deck passed, but Magic's full rules reported 37 places of LU.2 (n-diffusion more than 15 um from a p-tap) in the input pair and 3 of LU.3 (p-diffusion more than 15 um from an n-tap) in the lower row of top sources.

## Cause

Both arrays had taps only in the guard ring around them. The pair rows are 32 um wide inside a ring 55 um wide, and the centre of the top-source rows is about 22 um from the ring.

## Fix

A straight tap now crosses each half from one side of its ring to the other: a p-tap in the pair's channel between the two rows and in the mirror's channel, and an n-tap between the two rows of top sources. They are local interconnect only, under the metal2 stubs, and join the ring at both ends. Magic reports no violation.
