# Macro: the function run with the controller as transistors

## Symptom

The first function run on the flat macro (the stimulus of the whole-circuit function deck, shortened to 475 us) took 25 minutes on one core, and the same run on the macro's schematic at groca.toml's reltol of 1e-4 took 28 minutes. CI has 30 minutes for every configuration together.

## Cause

With the controller as about 1 450 transistors, each time point costs about 40 ms against 4 ms with the controller under d_cosim, two thirds of it in device evaluation. Over half of the steps sat at the 20 ns maximum step that every deck of the project takes, and most of the rest in the 20 ns after each CLK edge. A reltol of 1e-4 doubles the run again (13 against 28 minutes on the schematic). At the default reltol the period averages of OUT jitter by a few hundred microvolts, which moved the gain by 0.015 dB on the schematic (40.005 against 39.992 dB).

A first shortening, with the step at 180 us and the end at 340 us, read 39.980 dB, because the +4 mV level was still 1.2 mV short of its final value when it was read.

## Fix

The macro's own deck keeps the release and both levels: the step comes at 230 us, once OUT is within 0.05 mV of its +4 mV level, and the run ends at 420 us, with each level read over the last four chopper periods. Its maximum step is 100 ns and it runs at the default reltol, whose 0.015 dB of jitter in the gain is under a tenth of the row's 0.2 dB margin.

The trapezoidal rule at that reltol and step then proved to corrupt the controller (see the note on READY flipped by the integration), so the configuration integrates with Gear's method. That costs time again: the run at tt takes about 25 minutes on a core of its own, and the whole-circuit configuration leaves it that core in CI.
