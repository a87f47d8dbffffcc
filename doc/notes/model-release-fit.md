# Model release fit and ripple at release

## Time constant read short

The first fit of the release block took OUT's final value from the mean of the last ten chopper periods of the run and fitted a straight line to the logarithm of the remaining deficit. Its test, a synthetic exponential with a time constant of 25 us, read 24.2 us. The run ends 200 us after release, eight time constants at 25 us, so the final mean still lacked 0.28 mV of a 100 mV step, and near the end of the fit band (3 mV) that is a tenth of the deficit. The fit is now a least-squares fit of final - deficit exp(-t / tau) to every chopper-period mean from one period after release on, with the final value free and tau found by a golden-section search. The test reads 25 us and 13 us exactly, and a lead of +3 us and -3 us within 0.2 us.

## Ripple before the first chop edge

The model's wake at ss_cold dipped to 0.839 V for 0.9 us just after release, which the transistor wake never does. The model drew its triangle ripple from the time of the last chop edge, and before the first edge after release that was still the last edge before power-down, so the triangle's phase term was hundreds of periods long. The first edge after release also set the half period from the release instead of from an edge. The ripple now starts at the first chop edge after release, and the half period is taken only between two chop edges. With the ss_cold parameters OUT then stays within 0.896 to 1.002 V through the wake, as the transistor does.
