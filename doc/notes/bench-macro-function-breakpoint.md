# Macro: the controller's flops flipped by a long first step at a CLK edge

## Symptom

`make macro-mismatch` was run on commit 50580ec: the macro's short function deck, 30 fixed-seed samples at ss_cold, on the flat extraction with Gear integration. It wrote no figure, because the row fails as a whole when one sample fails. By the run's post logs:
- 3 samples (5, 17 and 27) had READY falling again, 8 to 108 us after it rose.
- 11 samples gave gains 0.025 to 0.11 dB away from the other 16, which lie from 39.977 to 39.991 dB (nominal 39.981 dB): 39.874 to 39.936 and 40.015 to 40.062 dB. Those gains are inside the 39.8 to 40.2 dB limit, so the measurement as it was would have passed them.

Two of these samples were run again here, saving the controller's nodes:
- Sample 5: at 275.000 us, the chopper phase fell to 0.08 V and rose again within 3 ns. ready_q and sel_inp fell in the same step, so READY fell. bias_ok stayed at 1.62 V throughout.
- Sample 13: the chopper phase had runt pulses like that at 245.83, 275.00, 345.83 and 408.33 us, each at a CLK edge, and READY stayed high.

## Cause

At a CLK edge, ngspice normally limits its first step after the edge's breakpoint to a tenth of the edge (0.2 ns). At a few edges of each run the time lands a few femtoseconds off the breakpoint. There the limit is not applied, and the first step is 0.8 ns, a third of the 2 ns edge. The flopping states above all came at such edges:
- 18 of the 192 edges of sample 13 had a first step of 0.8 ns;
- the CI run at tt had 18 such edges as well. Its gain read 39.988 dB, but with the chopper phase saved, the CI run of 2493f14 (the same run) shows the phase out of step at 245.83, 275.00, 345.83 and 408.33 us, the same edges as sample 13.

The flops flipped within that one step, before CLK had crossed half DVDD, which no real edge does. So the failures come from the integration, not from the circuit.

The same samples came out clean:
- with a maximum step of 20 ns instead of 100 ns;
- with reltol 1e-4;
- with trtol 1.

Sample 13 read 39.983 dB with the 20 ns step and 39.984 dB with reltol 1e-4. Each setting kept every first step at 0.2 ns, at 2.1 to 2.5 times the time points.

## Fix

- **Partial fix, in commit 2493f14.** The short deck now writes the chopper phase. Its measurement fails a run in which any two of the phase's edges after PD falls are not one CLK period apart (within 1 %), or in which the phase stops, so a controller that lost its state can no longer pass unseen. With it the macro's function row fails at tt, so it is back in `signoff/pending`.
- **Open: integration setting.** A setting that never takes the long step costs the CI run about twice its 23 to 26 minutes, so it is not in the sign-off deck. A deck that keeps the first steps short at less cost, or a run split in two, is still to be found.
- **Open: record.** The 30-sample record still has to be made with one of the settings that kept the steps short. Until then the case stands in `signoff/pending` as macro_mismatch.
