# Power-down current of the chopper drivers

## Symptom

The powerdown bench at ff_hot (ff, 1.98 V, 85 C, schematic) gave 0.202 uA from AVDD, twice the plan's budget of 0.1 uA, with no breakdown.

## Where it flowed

We gave each block of the powerdown deck its own supply source. The core carried 0.2021 uA, the bias 78 pA, stage 2 23 pA and the input mux 45 pA. In the core, a per-device operating point put it all in three inverters of the nonoverlap drivers whose output is low in power-down: the phi1 and phi2b buffers (81.7 nA each) and the d1 inverter (36.9 nA). In each, the off device is a pfet_01v8 at L = 0.15 um with 1.98 V across it.

A sweep of one pfet_01v8 of W = 1 um, off with 1.98 V across it at ff, 85 C, shows that the shortest length is the problem:

| Device | Off current |
|---|---|
| pfet_01v8, L = 0.15 um | 56.7 nA |
| pfet_01v8, L = 0.25 um | 2.1 pA |
| pfet_01v8, L = 0.35 um | 0.09 pA |
| pfet_01v8_hvt, L = 0.15 um | 86 pA |

## Fix

Every pfet of the drivers is now L = 0.25 um, at the same width. The power-down current at ff_hot is 0.5 nA (powerdown bench, schematic). The nonoverlap gap, measured on the core alone with a 120 kHz chop, is 10.2 ns at tt, 17.9 ns at ss, 1.62 V, -20 C and 6.5 ns at ff, 1.98 V, 85 C, inside the 5 to 20 ns that CH2 and CH3 allow. The new hold logic of stage 2 uses pfets at L = 0.25 um for the same reason.
