# Input chopper noise at low supply

## Symptom

The core's density at 120 kHz was 24.4 nV/rtHz at tt but 30.7 nV/rtHz at ss, -20 C, 1.62 V.

## Cause

The CH1 transmission gates (nfet_01v8_lvt W = 4, pfet W = 8) pass 0.9 V with only 0.72 V of gate drive at 1.62 V, and both devices see body effect. Their thermal noise took 20 nV/rtHz (nfet) and 10 nV/rtHz (pfet) of the total.

## Fix

The gates are now W = 10 (nfet_01v8_lvt) and W = 20 (pfet_01v8), both at L = 0.15. The density is 24.1 nV/rtHz at tt and 24.4 nV/rtHz at ss cold. The extra gate charge moved the closed-loop step from 97.9 to 97.1 mV at tt.
