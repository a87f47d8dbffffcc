# Wake bench took an offset for a dead circuit

## Symptom

In the crossings record at ff, 1.62 V, 85 C with resistors and MIM low, the wake bench printed no figure: its aliveness check said that OUT had moved 96.8 mV for an expected 100 mV. The gain bench at the same crossing read 39.99 dB, so the loop was fine.

## Cause

The check compared the wake's whole step, from VREF in power-down to the settled output, with 100 mV within 2.3 %. That step also carries 100 times the residual offset, which was -30 uV at that crossing (the gain bench's output before its step sat 3.05 mV below VREF). The specification allows 100 uV, which is 10 mV at OUT, so a tolerance of 2.3 % on the whole step could fail any live circuit with more than 23 uV of offset. At ff_hot the margin was already only 0.1 %.

## Fix

The wake deck now ends with a check step of the input from 1 mV back to zero at 340 us, and runs to 560 us. The check compares the settled outputs before and after that step, which is free of the offset, with 100 mV within 2.3 %, and the wake time is read from the part before the step. The tests cover offsets of +/-60 uV (alive), half gain (dead) and a missing check step (bad input).
