# Bias noise through the stage-2 load

## Symptom

A trial with Cc at 32 pF raised the core's density at 120 kHz in the noise bench from 27.2 to 30.2 nV/rtHz at tt, although the first stage was unchanged. The noise stretch goal was already missed at ss_cold (0.604 uVrms against 0.6) with 22 pF.

## Cause

The noise bench refers everything at OUT to the input through the open-loop gain at 120 kHz, which is only about 5 with 32 pF. Grouping the device contributions showed the beta multiplier's devices (XMN1, XMP1, XMP2 and XMN2) at 16 nV/rtHz together, as much as the input pair. Giving stage 2 alone a noiseless copy of vbp (a 1 GOhm noiseless resistor onto 1 F) removed them and gave 24.8 nV/rtHz, so the bias noise reached OUT through stage 2's load, whose gate took vbp directly. Larger Cc means less gain at 120 kHz and so a larger input-referred share.

## Fix

The load's gate now sees vbp through 4 MOhm of res_high_po_0p35 (eight segments of 537 um), and the load's own gates (about 1.3 pF) are the filter's capacitor, a corner near 30 kHz. A transmission gate bypasses the resistor while stage 2 is held, so the load comes up with the bias and the wake is not slowed. A first version with 500 kOhm and 5 pF of MIM was as quiet (0.560 uVrms at ss_cold), but the capacitor on vbp spoiled the bias start-up (see the note on bias_ok and the stage-2 filter). With 2 MOhm the noise bench gave 0.591 uVrms at ss_cold, too close to the stretch goal, and with 4 MOhm it gives 0.536, 0.575 and 0.538 uVrms at tt, ss_cold and ff_hot (core extracted, noise bench run during design).

Cc stayed at 22 pF. At 32 pF the wake at ss_cold took 191 us with READY at 213 us, against 135 us at 22 pF.
