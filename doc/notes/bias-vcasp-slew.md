# vcasp too slow for the larger cascodes

## Symptom

With the core's cascodes at W96 L6 and the headroom sensor in place, bias_ok rose 49 us after PD fell at ss_cold in the sensor's design deck (20 us at tt and ff_hot), against 27 us before. READY at ss_cold would then have come at about 256 us, over the specification's 250 us.

## Cause

In power-down vcasp is clamped to AVDD. After PD falls, the quarter-unit feed (MA1, about 0.25 uA) has to pull it down by about a volt through the gates of both cascodes, now some 6 pF, which takes over 20 us at ss_cold. The sensor's replica cascode sits on vcasp too, so the sensor, rightly, shows the branches out of their region until vcasp arrives, and the timer only starts then.

## Fix

MA1 and the vcasp diode are four times wider (W4 L8, and two W1.68 L10 halves), so the current density and vcasp itself are unchanged and the slew is four times faster. The start-up bench (`signoff sim signoff/groca.toml startup --corner tt,ss_cold,ff_hot`, extracted core) gave bias_ok at 15.9, 25.5 and 10.4 us after PD at tt, ss_cold and ff_hot, and the wake bench at ss_cold READY at 230.0 us, wake at 141.4 us and OUT within 5.5 mV of VREF while held. The feed adds about 0.75 uA.
