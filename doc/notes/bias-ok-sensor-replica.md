# Headroom sensor for bias_ok: replicas that miss the window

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

Two W0.42 L10 pfet diodes into a vbn sink (W1 L8), its current mirrored into a node against a W0.78 L8 vbn sink with a switched extra sink for hysteresis, tripped at 1.507 V (tt), 1.461 V (ss_cold) and 1.564 V (ff_hot) and released at 1.579, 1.521 and 1.658 V. The spread over corners is 100 mV, against a window of about 60 mV, so no single ratio trips above the core's knee plus margin at ss_cold and releases below 1.62 V at ff. The sensor is therefore not in the schematic yet.
