# Macro: READY flipped by the integration, not the controller

## Symptom

The first mismatch run of the macro's function deck at ss_cold gave gains from 39.89 to 40.06 dB over its first five samples, against a spread of about 0.004 dB that the gain network's matching allows. In two samples READY rose for 3 ns and fell again, or fell and rose within one step, and the -4 mV level jumped by 10 to 30 mV several times. READY overshot DVDD by 85 mV on a 1 ns step.

## Cause

The deck ran with the trapezoidal rule at ngspice's default reltol and a 100 ns maximum step. On the sharp edges of the controller's transistors the trapezoidal rule rings, and at that tolerance the ringing was large enough to flip the READY logic and the chopper's phase for a moment. The same sample with a 20 ns maximum step, or with Gear integration at 100 ns, shows one clean READY edge and a gain of 39.987 and 39.985 dB. The nominal runs at tt and ss_cold happened not to ring.

## Fix

The macro's configuration runs its benches with Gear integration (method=gear). The sample that rang took 18.6 minutes that way against about 13 with the trapezoidal rule, on a loaded machine, and 24 minutes with the trapezoidal rule at a 20 ns step.
