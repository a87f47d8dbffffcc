# Bias layout: two ground stubs landing side by side

## Symptom

The same run failed m2.2 and via2.2 at x = 19.3 um on the ground track between the sensor units and the logic row.

## Cause

That track is shared by both rows. The source stub of XMR4a came up to it at x = 19.49 um and the source stub of XMS4 came down to it at x = 19.10 um. Both are VSS, but their via2 cuts were only 0.11 um apart, against 0.2 um.

## Fix

The logic row's NMOS half starts 0.2 um further left, so the two stubs are 0.59 um apart. Only a shared track can bring two rows' stubs this close, and DRC found no other such pair.
