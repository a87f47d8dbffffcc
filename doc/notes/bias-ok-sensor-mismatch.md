# Parts whose bias_ok never rose: the headroom sensor's mismatch

## Symptom

The start-up bench over its 30 fixed-seed samples (`signoff sim signoff/groca.toml startup --corner ss_cold --samples 30`) found bias_ok never rising in samples 2, 7, 8, 13, 24, 27 and 30 at ss_cold, 2 and 7 at tt and 15 at ff_hot. In each failing part the sensor node sn sat high (not ok) at the corner's own supply, clr held the timer at 0 V, and the controller never released stage 2. No run before had put the sensor over mismatch.

## Cause

The sensor compared the replica branch with 0.93 of an unstarved unit. A DC sweep of AVDD on the bias alone (deck `build/scratch/sens_bal.sp`, sn crossing AVDD/2 taken as the balance point) put that balance at 1.481 V mean with a sigma of 51 mV over 30 samples at ss_cold, and two of the 30 never balanced above 1.30 V. Two things made the spread that large.

- The comparison sat where the replica's current droops softly. Near 0.93 of a unit the replica loses one percent of its current for every 17 mV of AVDD, so each percent of mismatch between MR1, MR5 and the MR3/MR4 mirror moved the trip by 17 mV. A W4 L4 pfet unit alone spreads by 1.9 % at ss_cold.
- The narrow replica cascode (MR2, W3.5 L6) works in strong inversion, so its Vsg follows the unit current more steeply than the core's W96 L6 cascodes do. The beta multiplier's unit current spread by 5.5 % (sigma over 30 samples at ss_cold) and moved the balance by about 3 mV per percent. With the sensor's own devices fed from ideal vbp and vcasp, the same 30 samples spread by only 5 mV.

## Fix

- The comparison moved to where the replica has lost a third of its current. MR3 (two W1.5 L15 units) mirrors the replica onto MR4 (three units) against one unit from MR5, so sn falls while 1.5 times the replica current exceeds a unit. There the replica loses a percent for every 6 mV of AVDD. MR2 is narrower (W1.2 L12), so the replica still starves above the core's knee.
- MR1 and MR5 are the same device, W8 L8 (four times the area of a unit), and the mirror's five units are alike, so the ratio comes from the unit count and the layout can interleave them. The units were W2 L20 at first, which made the sensor too slow in an AVDD dip (see the note on the sensor after a dip).
- The beta multiplier has K = 16 (MN2a to MN2p) in place of 4, with each resistor at L = 125 for the same unit current. Its PTAT voltage, n UT ln K, doubles against the same Vt mismatch, which halves the unit current's spread (2.5 % against 5.5 % over 30 samples at ss_cold). The core, stage 2 and every replica gain from it too. The unit current is 0.99, 0.76 and 1.34 uA at tt, ss_cold and ff_hot, as before within 3 %.

The sensor now draws two units, as before. Its hysteresis comes from the Schmitt alone. sn swings across the Schmitt's window within about 12 mV of AVDD, so trip and release are 10 to 15 mV apart.

## Margin

The sigma estimates below come from the same DC deck over 30 samples at each corner, with the mirror at W2 L20 units as first drawn and the whole bias with mismatch on. The knee is where the core cascodes' current has fallen 5 % from its value at the corner's supply, from a DC sweep of the nominal circuit (deck `build/scratch/knee.sp`).

| Corner | Balance, mean (V) | Sigma (mV) | Mean + 4 sigma (V) | Knee (V) | Balance - knee (sigma) |
|---|---|---|---|---|---|
| tt | 1.506 | 12.4 | 1.555 | 1.418 | 7.1 |
| ss_cold | 1.495 | 12.0 | 1.543 | 1.428 | 5.6 |
| ff_hot | 1.541 | 13.0 | 1.593 | 1.406 | 10.4 |

In current, the comparison's own mismatch (MR1 against MR5, and the mirror's units) was about 0.9 % of a unit, from the 5 mV spread with ideal vbp and vcasp at 6 mV per percent, and about 2 % with the bias's own spread added. The W1.5 L15 units add about 1 mV to the sigma (below). The narrow cascode starves the replica a little from the top of the supply range down. At AVDD = 1.62 V it delivers 0.79 (tt), 0.82 (ss_cold) and 0.73 (ff_hot) of a unit (DC sweep, deck `build/scratch/sens_slope2.sp`), so 1.5 times it exceeds MR5 by 18, 23 and 10 %, which is 5 to 11 times the whole 2 % and 11 to 25 times the comparison's own.

The sensor record (`make sensor`, `doc/sensor.md`) takes the trip and release from slow transient sweeps over 30 samples at each corner with the core extracted, on the circuit as built, and it is the check.

| Corner | Trip, mean and sigma | Release, mean and sigma | Mean release + 4 sigma | Least trip - greatest knee |
|---|---|---|---|---|
| tt | 1.500 V, 13.0 mV | 1.515 V, 13.1 mV | 1.567 V | 50 mV |
| ss_cold | 1.489 V, 12.5 mV | 1.506 V, 12.6 mV | 1.556 V | 32 mV |
| ff_hot | 1.536 V, 13.5 mV | 1.550 V, 13.7 mV | 1.605 V | 96 mV |

## At the crossing of slow transistors and low resistors

A nominal run of the sweep at the crossings (`signoff sim benches/records.toml sensor --corner ss_cold_rc_low,ff_hot_low_vdd,ff_hot_rc_high --samples 0`) gave the release at 1.596 V at ss_cold_rc_low (ss, -20 C, resistors and MIM low), 1.548 V at ff_hot_low_vdd and 1.429 V at ff_hot_rc_high, each trip 70 to 167 mV above its knee. With a sigma near the 12.6 mV of ss_cold, the release at ss_cold_rc_low lies only about 2 sigma under 1.62 V, so a few parts in a hundred there would not release at the lowest supply. The low resistors raise the unit current by 43 % (0.77 to 1.10 uA), and the sensor's balance follows the unit current at about 2 mV per percent, since its narrow cascode works in strong inversion, while the core's knee follows at 0.9 mV per percent (1.428 to 1.467 V). A cascode at the core's density with a series res_high_po for the shift (I R does not follow the resistor corner), and a shallower comparison with a wider cascode, both kept 60 to 80 mV of that 90 mV (scratch bias variants, deck `build/scratch/sens_bal.sp`). The old sensor released at 1.583 V there with a sigma of about 50 mV, so the crossing is better than before but still open, and it stands in `signoff/pending`.
