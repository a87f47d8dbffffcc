# vcasp on the rail at ss_cold

## Symptom

The start-up bench prints vcasp at 0.058 V at ss_cold, against 0.137 V at tt and 0.244 V at ff_hot. The headroom record (`make headroom`, `doc/bias_headroom.md`) shows why: the generator's sink MA1 (W4 L8 on vbn) is 49 mV into triode at ss_cold and 1 mV short of it at tt. The two W1.68 L10 diodes above it would need about 1.56 V of the 1.62 V supply to carry MA1's unit, so at slow and cold vcasp is MA1's triode drop and not the diodes' Vsg.

## Why the rail is right there

At 1.62 V and ss_cold the core's branch has room for both of its pfets only because the cascode gate is low. The cascodes need 1.23 V of Vsg for their three units, and their drains sit at 0.88 V (ng) and 0.64 V (out1). With vcasp at 0.06 V the top sources have 0.32 V of Vsd against a Vdsat of 0.13 V, and the tighter cascode (XMCASA, into ng) has 0.42 V against 0.07 V (operating point of the DC deck `build/scratch/opss.sp`). Any vcasp between 0 and about 0.2 V keeps both in saturation, and the rail gives the top sources, whose gds carries the cascodes' mismatch to the input, the larger share.

We tried a generator that sets vcasp at every corner: a diode at the cascodes' current density (W32 L6 for one unit) over a 286 kOhm res_high_po, so that the top sources keep I R of Vsd (0.24, 0.28 and 0.31 V at ss_cold, tt and ff_hot) at any supply, and MA1 keeps about 0.15 V at 1.62 V and ss_cold. It costs offset, because it takes Vsd from the top sources at every corner (scratch bias `build/scratch/bias_v2_32_560.spice`, the beta multiplier still at K = 4). The offset of the two chopper phases averaged in DC, over 30 samples (deck `build/scratch/vosmc.sp`), is the part of the residual offset that chopping leaves from the cascodes, the mirror and stage 2.

| | Generator as built | Tracking generator |
|---|---|---|
| Top sources' Vsd, tt / ss_cold / ff_hot (V) | 0.46 / 0.33 / 0.60 | 0.28 / 0.24 / 0.31 |
| DC offset residue at ss_cold, mean and sigma (uV) | 1.6, 4.7 | -1.4, 5.3 |
| DC offset residue at ff_hot, mean and sigma (uV) | -18.8, 7.8 | -25.9, 9.0 |
| Offset change from AVDD = 1.98 to 1.62 V at ff_hot (uV) | 9.6 | 7.6 |
| Same at tt (uV) | 4.1 | 4.2 |

The tracking generator would move the offset's mean at ff_hot by 7 uV and its spread by about 15 %, where the offset record has its least margin (51.7 uV of |mean| + 3 sigma against the design budget of 70 uV), and it would cut the offset's supply dependence at ff_hot by only a fifth (see the note on the 10 ms ramp). So the generator is kept. Above about 1.75 V (ff_hot) and 1.9 V (tt) vcasp leaves the rail and follows AVDD at 0.8 V/V, which keeps the top sources' Vsd under 0.6 V at 1.98 V.

## The sensor

The sensor's replica cascode MR2 sits on vcasp too. Near its trip, at 1.45 to 1.55 V, vcasp is on the floor in either generator, at 27 to 59 mV, and the core's cascodes see the same floor, so the replica and the core branch starve against the same gate voltage. The floor's spread over 30 samples at ss_cold is 2.3 mV, small beside the sensor's 9 mV.
