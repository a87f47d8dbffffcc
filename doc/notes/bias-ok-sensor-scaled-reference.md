# A scaled-down reference did not track the replica

## Symptom

To cut the sensor's current from about 1.9 uA to 1.4 uA, we mirrored the replica 2:1 (two W1 L10 diodes against one W1 L10) onto sn and scaled the pull-up to about 0.45 of a unit. With a W1.6 to W1.8 L4 pull-up, sn stayed high at every AVDD from 1.2 to 1.98 V at all four corners (decks `build/sensor/cmp2_*.sp` and `cmp4_*.sp`). With W3.6 L8 the trip fell below the core's knee at tt and ff_hot, and with W4 L8 it spread from 1.446 V (ff_hot) to 1.575 V (ss_cold). The 1:1 comparison against W3.6 L4 with the same W4 L6 cascode spread from 1.464 to 1.509 V over tt, ss_cold and ff_hot (decks `build/sensor/cmp3_*.sp`).

## Cause

A narrow pfet carries more than its share of width, so W1.8 L4 gave 0.51 of a W4 L4 unit, not 0.45. The current ratio between L8 and L4 pfets changes with process and temperature, which moves the trip by more than the whole window.

## Fix

The comparison stays 1:1 against a pull-up of nearly the unit's own size (W3.6 L4). The sensor then adds about 1.9 uA at tt, inside the 2 uA budget.
