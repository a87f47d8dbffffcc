# Mirror drain error that CH3 cannot chop

## Symptom

With CH3 fixed, the closed-loop transient still read 85 mV for a 100 mV step (-0.15 mV at the input). The static bench showed -0.1 mV in both chopper phases.

## Cause

The diode device sits at Vds = Vgs (0.9 V for W/L = 2/10 at 3 uA) while the output device sits at out1, which stage 2 holds near 0.6 V. The 0.3 V difference times the mirror's gds gives a current error of the same sign in both phases, so CH3 swaps the devices but not the error. It is stage 2's gate voltage over A1.

## Fix

A res_high_po of L = 220 um (about 100 kOhm) is placed in the diode leg between the cascode drain (the mirror gate, ng) and the switched diode drain (nd). With 3 uA it drops 0.3 V, so nd sits at 0.595 V against 0.594 V at out1. The static offset is now under 20 uV and the closed-loop step reads 97 to 98 mV. The drop follows the bias current and the resistor corner, about 0.3 V +/- 0.1 V, which still leaves the error a third of what it was.
