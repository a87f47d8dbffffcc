# A slow sensor after an AVDD dip

## Symptom

With the sensor's mirror sized as five W2 L20 units, the dip record (`make ramp`, AVDD from its level to 1.2 V in 1 us while running) gave READY falling 2.10 us after AVDD had left its level at ss_cold, against 2 us required (1.59 us at tt, 1.34 us at ff_hot). Before the sensor was resized it took 0.8 us.

## Cause

In a fast dip the replica's top source loses its Vsd at once, and its current collapses. The node rd, the gates of all five mirror units, then has to fall through the diode side alone, whose current falls with it, before the three pull-down units let go of sn. The W2 L20 units have four times the gate area of W1 L10 units at the same W/L, so rd fell about 0.1 V in 2 us (bias alone in a scratch deck, `build/scratch/dipb.sp`, ss_cold). At 1.2 V the vbp unit that pulls sn up is weak too, so sn only rose after about 2 us.

## Fix

The mirror's units are W1.5 L15, half the gate area. In the same scratch deck ok falls 2.07 us (W2 L20), 1.50 us (W1.5 L15) and 0.89 us (W1 L10) after AVDD leaves its level at ss_cold. W1 L10 spread the sensor's release to 15.4 mV (sigma over 30 samples at ff_hot, `make sensor`), which left only 8 mV between its mean plus 4 sigma and 1.62 V, and W1.5 L15 gives 13.7 mV and 15 mV to spare.

In the dip record on the circuit of 8a7f824 (`make ramp`, `doc/ramp.md`, schematic with the core extracted) READY falls 1.3, 1.5 and 1.1 us after AVDD has left its level at tt, ss_cold and ff_hot, and rises again 116, 91 and 136 us after OUT has settled.

With the bias drawn and extracted, READY falls more than 2 us after AVDD starts to fall at ss_cold again (DR-51 in the design review); the dip has not been recorded on the drawn design.
