# Input mux's short offset deck: the check step read before it settled

## Symptom

The first short offset deck (1 mV check step at 150 us, end at 300 us) met the row at tt and ff_hot, but at ss_cold its check step read 97.4 mV for the expected 100 mV, so no offset was given.

## Cause

The measurement averages 12 chopper periods (100 us) before the step and before the end. At ss_cold the loop settles with about 27 us, so 150 us after the step left the last window still rising, and the window before the step began only 50 us after the start, while the offset was still settling from the static start.

## Fix

The step is at 250 us and the run ends at 520 us, so both windows start at least five time constants after the last change. The deck takes about 35 s a corner.
