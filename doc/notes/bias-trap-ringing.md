# Bias start-up bench: trapezoidal ringing on meter currents

The first runs of the start-up bench showed the unit current in case pd falling to 0.3 uA and creeping back over 60 us, while vbp, vbn and the folding node stayed constant. The current read through the 0 V meter source disagreed with the same device in case ramp, so it was not a circuit effect.

The cause is trapezoidal integration ringing on branch currents of 0 V sources in series with MOS charge nodes. The bench now sets `.options method=gear`, and the unit currents agree between the two cases to within 1 pA.
