# READY ahead of OUT on the 10 ms ramp at ff_hot

## Symptom

With the headroom sensor in place, the 10 ms ramp of AVDD and DVDD with PD low (`make ramp`, `doc/ramp.md`) passed at tt and ss_cold but not at ff_hot: READY rose at 7568 us from the start of the ramp and OUT entered its 1 % band only at 8074 us, 503 us later. The 1 ms ramp and the AVDD dip pass at every corner.

## Cause

At ff_hot the sensor let the timer run at AVDD = 1.46 V, as it should, since the bias and the core's branches were in their region. The amplifier worked, but OUT's chopper-period mean followed the supply: 995.0 mV at 1.56 V, 995.2 mV at 1.60 V, 995.6 mV at 1.68 V and 996.6 mV at 1.98 V (the run's waves.txt), about 4 mV/V at OUT or 40 uV/V at the input. The wake band is 1 % of the 100 mV step, 1 mV, so on a slow ramp OUT counts as settled only once AVDD is within about 0.3 V of its level. On the 1 ms ramp AVDD covers that in 150 us, inside READY's 200 us count, and at ss_cold the level is 1.62 V itself. The likely source is the cascodes at L = 6: their drains sit at different voltages, their gm/gds is low, and as AVDD rises their Vsd and so the folding nodes' difference change with it (see the note on the L = 6 offset).

## First attempt

Not fixed in the first attempt, and the row stood in `signoff/pending`. The cascodes at W64 L4 or W144 L4 would cut the folding nodes' difference four times, and with it this drift. Raising the sensor's level would not help on its own, since OUT still moves by 1.3 mV from 1.62 V to 1.98 V at ff_hot.

## Attempt 2: where the drift comes from

The L = 6 cascodes turned out not to be the source. In DC, with the choppers static in each phase and the two phases averaged (deck `build/scratch/drift3.sp`, schematic core, ff_hot), the offset without mismatch moves from -20.1 uV at AVDD = 1.98 V to -29.7 uV at 1.62 V and -32.9 uV at 1.56 V. Cascodes at W144 L4, W64 L4 or W192 L4 cut the folding nodes' difference three times at 1.98 V but left that change the same or larger (11.5 uV from 1.98 to 1.62 V at W144 L4). Neither leakage nor the gain error takes part: the change is the same with 0 and 1 mV at the input, and with the source resistance at 1 Ohm or 19.8 kOhm.

The offset follows the lower mirror's balance instead. The resistor that level-shifts the mirror's diode side drops I R, about 0.38 V at ff_hot, so the diode's drain (nd) sits near out1. The unit current falls 1.6 % from 1.98 to 1.62 V (the beta multiplier's devices see the supply on their drains), the mirror's three units with it, and I R falls by 6 mV while out1, a Vgs in weak inversion, barely moves. nd - out1 grows from 10.2 to 13.3 mV, and through the mirror's gds that is 2.5 uV of offset per mV (deck `build/scratch/drift4.sp`). With ideal bias voltages that track AVDD the change from 1.98 to 1.62 V falls to 3.0 uV.

| Change, schematic, ff_hot | Offset at 1.98 V (uV) | Change to 1.62 V (uV) | Change to 1.58 V (uV) |
|---|---|---|---|
| as before | -20.1 | 9.6 | 11.6 |
| vcasp set by a tracking generator | -26.3 | 7.6 | 9.3 |
| beta multiplier at K = 16 | -21.8 | 7.9 | 9.7 |
| both | -27.9 | 6.0 | 7.5 |
| ideal bias voltages tracking AVDD | -23.2 | 3.0 | 4.8 (1.56 V) |

The second attempt therefore moved the release rather than the drift. The resized sensor (see the note on the sensor's mismatch) releases at 1.550 V mean at ff_hot instead of about 1.50 V, and the beta multiplier at K = 16, which the sensor needed anyway, takes a sixth off the drift. The tracking vcasp generator was not kept (see the note on vcasp on the rail).

In the ramp record made on this circuit (`make ramp` on the circuit of commit 8a7f824, the sensor's mirror at W1.5 L15; `doc/ramp.md`, schematic with the core extracted) bias_ok rose at 7820 us on the 10 ms ramp at ff_hot, with AVDD at 1.548 V, OUT entered its 1 % band at 7918 us (1.568 V) and READY rose at 8027 us (1.589 V), 108 us after OUT had settled. At tt and ss_cold READY came 122 and 98 us after OUT, and on the 1 ms ramp 117, 91 and 127 us after it at tt, ss_cold and ff_hot, so the row left `signoff/pending`.

The margin comes from the release, not from the supply rejection: OUT still moves about 0.9 mV (schematic, DC) from 1.59 to 1.98 V at ff_hot. READY follows bias_ok by about 206 us, 41 mV of AVDD on this ramp, so a part whose sensor releases under about 1.527 V at ff_hot would show READY before OUT had settled. Over the 30 samples of `doc/sensor.md` the release at ff_hot has a mean of 1.550 V and a sigma of 13.7 mV, so that is a part about 1.7 sigma low, and the least sample released at 1.533 V. The ramp has not been run over mismatch; the case stands in `signoff/pending` as ramp_ready_mismatch. A level shift for the mirror whose drop follows the current as out1 does (a diode in place of the resistor), or a beta multiplier whose current does not follow AVDD, would cut the drift itself.
