# Macro layout: interface cells that do not abut

## Symptom

DRC found one hvtp, one nsdm and one psdm spacing error of 0.38 um between the power-down input cell and the tap cell beside it in the row below the controller.

## Cause

The interface cells are placed where their pins meet the controller's, not site by site, so some neighbours stand a fraction of a micron apart. The implant and threshold layers reach each cell's edge, and two edges 0.49 um apart leave a gap under the 0.38 um rule once the layers' own margins are counted.

## Fix

The tap cell at the end of that row abuts the input cell. Cells that stand 0.66 um or more apart pass, so the others keep their places under their pins.
