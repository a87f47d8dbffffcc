# READY ahead of OUT on a 1 ms supply ramp

In the ramp record (`make ramp`, AVDD and DVDD from 0 V over 1 ms with PD low, drawn core and schematic blocks) READY rose before OUT had settled at every corner. It was 11 us early at tt, 46 us at ss_cold and 119 us at ff_hot.

With PD low the bias_ok timer runs from the first current, and it ends while AVDD is still far below its level. bias_ok was high at 1.05 V at tt, 1.17 V at ss_cold and 0.91 V at ff_hot, where the bias units carried only 1 to 22 % of their final current. Below about 1.5 V the bias current follows AVDD, so it reached 5 % of final only at 1.47 V (819 us) at tt, 1.47 V at ss_cold and 1.49 V at ff_hot. The controller releases two CLK edges after bias_ok and raises READY 48 CLK cycles (200 us) after the release, but the loop runs on that starved bias, and OUT settled only at 1.44 V (tt), 1.58 V (ss_cold) and 1.63 V (ff_hot). At ff_hot the timer fires earliest and the supply is furthest from its level, so the gap is largest.

This is not mended yet and stands in `signoff/pending`. Until it is, PD must be held high until AVDD is within its range. The timer cannot tell a supply that is still rising, so bias_ok needs a second condition, for example an AVDD detector that trips above the bias's headroom (about 1.5 V) or a comparison of a vbn mirror against a reference current. A longer READY count would only move the problem to slower ramps.
