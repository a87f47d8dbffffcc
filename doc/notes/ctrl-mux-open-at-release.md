# Input mux open for one CLK period at release

## Symptom

Fitting the model's release block (groca_amp released from its hold with its mux closed) gave a settling time constant of 13.4 us at ff_hot and no kick, so the model woke in about 71 us there. The transistor wake of the whole macro was 51.8 us (schematic) and 56.0 us (core extracted). OUT rose at 20 mV/us for the first 4 us after release, three times faster than the loop allows, and then slowed to the loop's pace. At tt the first microseconds were slower than the block instead.

## Cause

Before release the controller drives the mux from the raw TM pins. On the release edge it switched to its registered selects, but those are reset until release and are first loaded on the next edge. For one CLK period (4.17 us) every select was open and amp_in floated on the core's gates. The charge of the opening switch and, at 85 C, the leakage of the open lvt switches moved amp_in by some tenths of a millivolt, which the loop amplified by 100. At ff_hot the move happened to point towards the final value, so the wake looked faster than the loop.

## Fix

The mux is now handed over to the registered selects by a two-flop chain (`handover`) that is set two edges after release, one edge after the selects take their first value. A single flop set on the same edge as the selects was tried first, and the logic bench found the static hazard that it leaves: in Icarus the select fell and rose again within one time step at some releases, which in gates is an opening for the skew between the flops. With the handover one edge later, and the reset request choosing the raw pins at once, one select is closed from PD falling on. The wake bench (schematic, `signoff sim ... wake --schematic`, with the single flop) gave 100.2 us at tt, against 101.1 us before, and 74.1 us at ff_hot, against 51.8 us. The logic bench checks that one select is closed from PD falling until READY rises in TM 00, 01 and 11, and that no output has a pulse shorter than a CLK period.
