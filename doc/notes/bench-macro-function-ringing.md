# Macro: READY flipped by the integration, not the controller

## Symptom

The first mismatch run of the macro's function deck at ss_cold gave gains from 39.89 to 40.06 dB over its first five samples, against a spread of about 0.004 dB that the gain network's matching allows. In two samples READY rose for 3 ns and fell again, or fell and rose within one step, and the -4 mV level jumped by 10 to 30 mV several times. READY overshot DVDD by 85 mV on a 1 ns step.

## Cause

The deck ran with the trapezoidal rule at ngspice's default reltol and a 100 ns maximum step. On the sharp edges of the controller's transistors the trapezoidal rule rings, and at that tolerance the ringing was large enough to flip the controller's state. The nominal runs at tt were no better, only less visible: READY rose 125 to 146 us after PD fell, about 100 us before its count of 48 cycles after release allows, while the gain still read 39.97 to 39.98 dB. The same mismatch sample with a 20 ns maximum step, or with Gear integration at 100 ns, shows one clean READY edge at 245.84 us and a gain of 39.987 and 39.985 dB, and the nominal run at tt with Gear raises READY at 229.17 us.

## Fix

The macro's configuration runs its benches with Gear integration (method=gear). The sample that rang took 18.6 minutes that way, on a machine running four simulations, and 24 minutes with the trapezoidal rule at a 20 ns step. The short deck's measurement now also fails a run whose READY does not rise exactly once, or rises sooner than 48 CLK cycles after PD falls, so a controller that loses its state can no longer pass with a plausible gain.
