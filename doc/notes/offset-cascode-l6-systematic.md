# Systematic offset from the W96 L6 cascodes

## Symptom

After the cascodes went from W16 L4 to W96 L6, the mismatch spread at ss_cold fell as planned, but the offset of the circuit without mismatch moved. The offset bench at ss_cold read the following.

| Core | Schematic (uV) | Extracted (uV) |
|---|---|---|
| W16 L4 | -3.7 | -7.8 |
| W96 L6 | -8.2 | -16.8 |

Over eight samples of the second draw (`--seed 2`, core extracted) the mean was -17.1 uV with a sigma of 7.9 uV, so the mean is now the larger part of |mean| + 3 sigma.

## Cause

The two cascode drains sit at different voltages. XMCASA drains into the mirror's gate (ng, 0.87 V at ss_cold) and XMCASB into out1 (0.64 V). Through the cascodes' gds over gm, that 0.23 V difference sets the folding nodes apart exactly as a Vt difference would, and it reaches the input through the same (gds_top + gds_pair) / gm1. In the kit's models the pfet bin from L = 4 to 8 um gives a much lower gm/gds at L = 6 than at L = 4 (380 against 1330 at W/L = 16 and 2.2 uA), so ca - cb grew from 0.12 mV to 0.48 mV in the operating point.

We first suspected the new channel's wiring, because the extracted shift had doubled too. Reordering the tracks so that each folding node and drain has its twin's neighbours, with AVDD shields, left the extracted offset without mismatch where it was (-16.8 against -16.2 uV). Taking the ca-to-drain or xa-to-drain coupling capacitors out of the extracted netlist moved it by under 0.7 uV.

## Fix

Not fixed in this change, because the shift stays within the budget (|mean| + 3 sigma of 40.7 uV on the wider draw, against 55 uV). The operating point shows two ways out, both outside this change's W/L of 16. W144 L4 has the same area as W96 L6 and gives ca - cb = 0.11 mV with another 30 mV of Vsd on the top sources, at W/L = 36. W64 L4 keeps W/L = 16 at 0.11 mV, but with only four times the old area it halves the cascode's Vt spread instead of cutting it by three.
