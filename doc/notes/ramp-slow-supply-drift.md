# READY ahead of OUT on the 10 ms ramp at ff_hot

## Symptom

With the headroom sensor in place, the 10 ms ramp of AVDD and DVDD with PD low (`make ramp`, `doc/ramp.md`) passed at tt and ss_cold but not at ff_hot: READY rose at 7568 us from the start of the ramp and OUT entered its 1 % band only at 8074 us, 503 us later. The 1 ms ramp and the AVDD dip pass at every corner.

## Cause

At ff_hot the sensor let the timer run at AVDD = 1.46 V, as it should, since the bias and the core's branches were in their region. The amplifier worked, but OUT's chopper-period mean followed the supply: 995.0 mV at 1.56 V, 995.2 mV at 1.60 V, 995.6 mV at 1.68 V and 996.6 mV at 1.98 V (the run's waves.txt), about 4 mV/V at OUT or 40 uV/V at the input. The wake band is 1 % of the 100 mV step, 1 mV, so on a slow ramp OUT counts as settled only once AVDD is within about 0.3 V of its level. On the 1 ms ramp AVDD covers that in 150 us, inside READY's 200 us count, and at ss_cold the level is 1.62 V itself. The likely source is the cascodes at L = 6: their drains sit at different voltages, their gm/gds is low, and as AVDD rises their Vsd and so the folding nodes' difference change with it (see the note on the L = 6 offset).

## Fix

Not fixed yet, and the row stands in `signoff/pending`. The cascodes at W64 L4 or W144 L4 would cut the folding nodes' difference four times, and with it this drift. Raising the sensor's level would not help on its own, since OUT still moves by 1.3 mV from 1.62 V to 1.98 V at ff_hot.
