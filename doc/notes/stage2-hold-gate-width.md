# OUT hold gate too narrow for the wake current

## Symptom

With the start-up kick limited (see the note on the start-up kick), OUT still left VREF by 21.3 mV at ss_cold while held, and by 6.4 mV at tt and 4.6 mV at ff_hot. These are from a bias-and-amplifier deck with stage 2 held for 40 us after PD falling. The largest deviation came 5 to 12 us after PD fell, as the bias current reached its final value.

## Cause

After PD falls out1 starts from VSS, so M1 is off until the four replica units have charged Cc to M1's gate voltage, which takes several microseconds. Meanwhile the ten load units and Cc's charging current both flow through the hold gate. This reached about 11 uA at ss_cold, against the gate's 1.9 kOhm at 1.62 V and -20 C, where both lvt devices have only 0.72 V of gate drive.

## Fix

M20 and M21 are four times wider (W20 and W40, four fingers each), for 0.49 kOhm at ss_cold, 0.11 kOhm at tt and 65 Ohm at ff_hot with OUT at VREF. The wake bench (run `build/runs/wake_h`) gives 1.7 mV at tt, 5.4 mV at ss_cold and 1.3 mV at ff_hot. The wake and READY times grew by about 4 us, to 143.3 us and 225.8 us at ss_cold.
