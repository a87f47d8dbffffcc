# Headroom sensor for bias_ok

The sensor must trip at least 1.8 Ut above the tightest branch's knee and release below 1.62 V at every corner. A slow sweep of AVDD (1.98 V down to 1.2 V and back over 1.6 ms, PD low, the core's cascodes at W96 L6 in a scratch copy) gives these knees, where a branch's current is 5 % below its value at the corner's supply:

| Branch | tt | ss_cold | ff_hot |
|---|---|---|---|
| beta multiplier (MP2) | 1.369 | 1.378 | 1.368 |
| vcasn stack (MA3) | 1.365 | 1.374 | 1.365 |
| vcasp stack (MA1) | 1.629 | 1.556 | 1.712 |
| core cascodes (CASA, CASB) | 1.445 | 1.447 | 1.451 |
| core top source | 1.412 | 1.414 | 1.419 |
| core tail | 1.377 | 1.381 | 1.385 |
| stage 2 load | 1.383 | 1.385 | 1.403 |

The core's cascode branch is the tightest working branch, and its knee is nearly flat over the corners. The vcasp stack's sink (MA1, W1 L8) leaves saturation gradually as vcasp falls, so its current droops from well above 1.6 V, but the core currents that vcasp sets hold within 5 % down to 1.445 V. Once vcasp reaches its floor it no longer follows AVDD, and the core's top sources lose their Vsd one for one with AVDD.

## Replica of the core stack

A vbp unit into a W16 L6 cascode on vcasp and an nfet diode (W1 L10), mirrored against a 0.7 unit source, only tripped at 1.21 V (tt) and 1.29 V (ss_cold), and not at all down to 1.2 V at ff_hot. The replica follows the core's droop closely, but that droop is soft, so its 30 % point lies 130 mV or more below its 5 % point. A 330 kOhm drop between the cascode and the diode moved nothing, because the stack is limited by vcasp's floor and the top source, not by the cascode.

## Replica of the vcasp stack

Two W0.42 L10 pfet diodes into a vbn sink (W1 L8), its current mirrored into a node against a W0.78 L8 vbn sink with a switched extra sink for hysteresis, tripped at 1.507 V (tt), 1.461 V (ss_cold) and 1.564 V (ff_hot) and released at 1.579, 1.521 and 1.658 V. The spread over corners is 100 mV, against a window of about 60 mV, so no single ratio trips above the core's knee plus margin at ss_cold and releases below 1.62 V at ff.

## Replica with a narrow cascode (in the schematic)

The sensor in `groca_bias` copies the core's branch again, but starves on purpose before the core does. A vbp unit (MR1, W4 L4) feeds a narrow cascode on vcasp (MR2, W3.5 L6) into an nfet diode (MR3, W1 L10). MR2 carries one unit where each core cascode carries three at W/L 16, so its larger Vsg leaves MR1 about 60 mV less Vsd than the core's top sources. MR4 mirrors the replica current 1:1 onto sn, and MR5 (W3.6 L4, straight from AVDD) pulls sn up with 0.93 of a unit. sn is low while the replica delivers more than that and high when it starves. Both pull-ups are pfets of about W4 at L4, so the comparison tracks over the corners. Mismatch was not simulated. Near the trip one percent of current ratio is worth about 12 mV of AVDD, so the few percent of MR1, MR5 and the mirror spend part of the margins below.

sn moves about 20 V/V with AVDD near the trip, so a 6T Schmitt (MR7 to MR12) on sn gives 24 to 48 mV of AVDD hysteresis and one clean edge. Its output ok stops the timer feed through MT6 (tm to AVDD), and its inverted copy clr drives MT5 (W2 L0.5), which empties CT1 within nanoseconds. In PD, vbp and vbn are clamped, so the replica and MR5 carry nothing, and MR6 holds sn at AVDD. The sensor adds about 1.9 uA at tt (the unit and 0.93 of a unit).

A slow sweep of AVDD (down to 1.2 V and back over 1.6 ms, PD low, W96 L6 cascodes in a scratch core) gives these levels. The knee is where the core cascodes' current is 5 % below its value at the corner's supply, from a DC sweep.

| Corner | Core knee (V) | Trip, AVDD falling (V) | Release, AVDD rising (V) |
|---|---|---|---|
| tt | 1.444 | 1.482 | 1.508 |
| ss_cold | 1.446 | 1.512 | 1.560 |
| ff_hot | 1.450 | 1.478 | 1.503 |
| ss_cold_rc_low (ss, 1.62 V, -20 C, R and C low) | 1.488 | 1.555 | 1.583 |
| ff_hot_low_vdd (ff, 1.62 V, 85 C, R and C low) | 1.392 | 1.478 | 1.502 |

The trip lies 28 to 86 mV above the knee, and the release at least 37 mV below 1.62 V (ss_cold_rc_low). The sensor gives exactly one ok edge each way at every corner. A cascode of W3 moves every level up by about 20 mV and W4 moves them down by about 17 mV, so MR2 is the trim if the core's cascodes change again.

In the dip record READY falls 0.66 to 0.91 us after AVDD leaves its level, and bias_ok comes back 29 to 42 us after the dip begins, one timer period after AVDD (runs `build/runs/dip_s_*`). On the 1 ms ramp READY rises once, 82 us or more after OUT has settled (runs `build/runs/ramp_s_*`). The supply current at tt rose from 32.07 to 33.95 uA (offset bench, run `build/runs/offset_s0_tt`).

Note that the levels hold for the W96 L6 cascodes only. With the W16 L4 cascodes the core's knee is 1.516 V (tt), 1.504 V (ss_cold) and 1.534 V (ff_hot), above the trip at tt and ff_hot.

The sensor waits for vcasp after PD falls, since the replica cascode sits on it. With the W16 L4 cascodes vcasp settles in 5 to 7.5 us, and bias_ok rises 10 to 26 us after PD (start-up bench, runs `build/runs/startup_s_*`). The quarter-unit sink (MA1) has to slew the W96 L6 gates (several pF) from AVDD, so with those cascodes vcasp takes 16 to 29 us and bias_ok rises 20 to 49 us after PD (ss_cold the latest). That is about 22 us more READY at ss_cold, against 234.2 us today. Before the core change lands, vcasp needs to start closer to its level, or the timer a smaller CT1. Clamping vcasp to VSS in PD in place of AVDD brought bias_ok back to 18, 33 and 12 us (tt, ss_cold, ff_hot) in a scratch deck (power-down current and the hold not checked), which still leaves READY about 7 us later than today at ss_cold.

The comparison was later moved and its devices resized, after 30 mismatch samples showed parts whose sensor never released (see the note on the sensor's mismatch).
