# Current hysteresis kept the bias_ok sensor from releasing

## Symptom

The first hysteresis for the sensor switched an extra pull-up onto sn while the sensor showed "not ok". DC sweeps of AVDD down from 1.98 V and back up from 1.2 V (decks `build/sensor/w4h4_*.sp` and `w4h6_*.sp`, W96 L6 cascodes in a scratch core) gave 44 to 74 mV of hysteresis, and at ss_cold sn never fell again, not even at 1.98 V. At ss_cold_rc_low the release came at 1.628 V. A single W0.42 L20 pfet as the extra pull-up stopped the ss run with the negative Pclm of that model bin (see the note on long narrow devices).

A second try switched one cascode finger (W0.5 L6) in and out beside the replica cascode (decks `build/sensor/x1_*.sp` and `f3_*.sp`). It gave 45 to 80 mV of hysteresis and moved the trip below the core's knee at ff_hot.

## Cause

The replica's droop is soft. At ss_cold it delivers only about 0.95 of an unstarved unit at 1.62 V, while the pull-up on sn is 0.93 of a unit. Any extra pull-up above 2 % therefore holds sn high for good. The long narrow pfets carry far more than their W/L suggests, so four W0.42 L10 in series gave 2.8 % of a unit at tt and 3.8 % at ss_cold. The narrow cascode finger likewise carried about three times its share of the width.

## Fix

The extra pull-up is gone. sn moves about 20 V/V with AVDD near the trip, so a 6T Schmitt on sn gives 24 to 48 mV of AVDD hysteresis by itself, with the release at 1.583 V at ss_cold_rc_low.
