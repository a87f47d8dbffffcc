# Start-up kick pushed OUT off VREF while held

## Symptom

The wake bench (`signoff sim signoff/groca.toml wake --corner tt,ss_cold,ff_hot`, run `build/runs/wake_base`) gave a hold deviation of 99.5 mV at tt, 160.4 mV at ss_cold and 71.2 mV at ff_hot. OUT left VREF 0.1 to 0.2 us after PD fell, while stage 2 was still held. A bias-and-amplifier deck with a spare vbp unit into 0.9 V showed that unit peaking at 14.3 (tt), 11.0 (ss_cold) and 13.8 (ff_hot) times its final current.

## Cause

The start-up device MS1 (W1 L1) had its gate on st, which the pull-up takes to AVDD at PD falling. It pulled vbp to about 70 mV within 0.1 us, so each of the 10 load units in stage 2 drove several microamps into OUT against the hold gate (about 1.9 kOhm at ss_cold). st only fell once vbn had overshot to 0.9 V (final 0.70 V at ss_cold), and vbp took about 1 us to come back.

## Fix

st now has its own nfet diode (MS5, W0.42 L4), so the pull-up current sets st, and MS1 became W1.5 L4, a 3.6x mirror of that current. vbp is slewed down by a limited current and the multiplier regenerates from there. In the same deck the unit peak fell to 1.08 (tt), 1.07 (ss_cold) and 1.08 (ff_hot) times final. The currents settle 4.4, 6.6 and 3.1 us after PD falls (start-up bench, run `build/runs/startup_h`), against 2 to 3 us before. A W4 L4 mirror settles about 1.5 us sooner but peaks at 2.4 to 2.7 times final, and W2 L4 reaches 1.28 at tt.
