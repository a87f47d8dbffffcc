# READY ahead of OUT on a 1 ms supply ramp

In the ramp record (`make ramp`, AVDD and DVDD from 0 V over 1 ms with PD low, core extracted, `doc/ramp.md`) READY rose 30.0 us before OUT had settled at ss_cold and 116.3 us before at ff_hot. At tt it rose 13.2 us after, which is luck of the timer rather than margin. These are the figures of the record made after the controller's mux handover was mended (see the note on the input mux at release); before it they were 30.5, 116.3 and 9.3 us.

With PD low the bias_ok timer runs from the first current, and it ends while AVDD is still far below its level: bias_ok rose at 594 us (AVDD 1.06 V) at tt and 734 us (1.18 V) at ss_cold, and at ff_hot it was already high when the controller's bench bridges began to switch at 500 us (0.99 V). Below about 1.5 V the bias current follows AVDD, so the bias settled only at 819 us (1.47 V), 906 us (1.46 V) and 751 us (1.48 V). The controller releases two CLK edges after bias_ok and raises READY 48 CLK cycles (200 us) after the release, while the loop still runs on a starved bias, so OUT settles late against READY. At ff_hot the timer fires earliest and the supply is furthest from its level, so the gap is largest.

This is not mended yet and stands in `signoff/pending`. Until it is, PD must be held high until AVDD is within its range. The timer cannot tell a supply that is still rising, so bias_ok needs a second condition, for example an AVDD detector that trips above the bias's headroom (about 1.5 V) or a comparison of a vbn mirror against a reference current. A longer READY count would only move the problem to slower ramps.

## Fix

bias_ok now knows the supply. Its timer runs only while a replica headroom sensor in groca_bias shows the core's branch in its operating region, and the sensor clears the timer as soon as the branch leaves it (see the note on the headroom sensor). In the 1 ms ramp with the sensor (`make ramp`, `doc/ramp.md`) bias_ok rose at 820 us (tt), 930 us (ss_cold) and 742 us (ff_hot), with AVDD at 1.48, 1.51 and 1.47 V, and READY rose 117, 87 and 115 us after OUT had settled. On the 10 ms ramp READY rose after OUT had settled at tt and ss_cold but not at ff_hot, for a different reason (see the note on the 10 ms ramp at ff_hot).
