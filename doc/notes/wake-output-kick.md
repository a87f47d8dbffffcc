# OUT kicked above its range at every wake

## Symptom

In every whole-circuit bench OUT jumped to about 1.6 V within 0.2 us of PD falling and stayed above the specification's 1.4 V for several microseconds. The wake deck at tt (schematic, before the fix) gave 1.640 V at 20.11 us, 0.11 us after PD fell, and OUT stayed above 1.4 V until 23.25 us. The sign-off run showed 1.58 V at ss_cold and 1.68 V at ff_hot.

## Cause

In power-down out1 was clamped to VSS and OUT rested at VREF through the gain network, so Cc held 0.9 V. Once the bias started, out1 climbed to its operating point of about 0.6 V in half a microsecond, and OUT, tied to out1 through Cc, went up with it. The loop then had to bring OUT back from about 0.74 V away, which took 6.6 time constants to the 1 mV band and set most of the wake time.

## Fix

Stage 2 now starts from its running state. While PD or the controller's amp_hold is high, a transmission gate holds OUT at VREF and an nfet switch joins out1 to a replica of the common-source device (W = 12 um at 4 uA, the same current density as M1), so Cc charges to its running voltage before release. At release both switches open. The replica stays on, since cutting it kicked vbp (see the note on the release kick). With the hold, OUT stayed between 0.893 V and 1.04 V from PD falling on at tt, ss_cold and ff_hot in the wake bench during design, and the wake at ss_cold fell from 155.5 us to about 135 us.

The power-down clamp on out1 became weak (W = 0.42 um, L = 8 um), because a hard clamp pulls OUT down through Cc when PD rises while running, before the OUT gate closes.
