# groca

groca is a chopper-stabilized ECG amplifier, delivered as a hard macro on SKY130 to a wearable sensor SoC. It amplifies the signal electrode at INP by 40 dB about the reference electrode at VREF (0.9 V), with about 1 uVrms of input noise from 0.5 to 250 Hz, into a 2 pF sampling load. It wakes from power-down in under 250 us, so firmware can power it only around each sample burst, and a test mode lets the production tester read its offset and gain. The macro measures 440.0 x 259.0 um, with INP and VREF on its left edge, OUT on its right, the supplies on top and the digital pins on its bottom edge (see the layout section).

The amplifier is a non-inverting stage around a two-stage chopped op-amp. The first stage chops its input (CH1), its folding nodes (CH2) and its lower mirror (CH3) at 120 kHz, so the offset and flicker noise of the input pair, its top current sources and the lower mirror are moved out of the band. The PMOS cascodes stay unchopped and are sized for their share of the residual offset. A common-source stage with Miller compensation drives OUT, and two res_high_po unit arrays set the gain to exactly 1 + 99.

In power-down every bias is clamped and the controller is held in reset. Stage 2 is held at its operating point from then until the controller releases it, two CLK edges after the bias is good: a transmission gate ties OUT to VREF and out1 sits on a replica of the common-source device, so the Miller capacitor already holds its running voltage at release. OUT therefore never leaves its range at wake-up, and it only has to settle by the signal itself. The bias's ready signal waits for a replica headroom sensor, which shows the core's tightest branch in its operating region, so the controller releases the amplifier only once the supply can carry it, and holds it again (READY low) when AVDD dips. The sensor compares the replica, starved to two thirds of its current, with one unit through matched devices, so it releases below 1.62 V with 4 sigma to spare at tt, ss_cold and ff_hot. At slow and cold with low resistors it has less than 4 sigma (open, see `signoff/pending`).

```
             +--- groca_inmux ---+           +------------------ groca_amp ------------------+
 INP --------| sel_inp           |           | groca_bias --> vbn vbp vcasp vcasn, bias_ok   |
 VREF -10k---| sel_vref   amp_in +---------->| groca_core: CH1 > lvt pair > CH2 > cascodes   |
 tap --8k----| sel_tap           |      fb ->|             CH3 on the mirror, NOR drivers    +--> OUT (2 pF)
             +-------------------+           | groca_stage2: NMOS CS, Cc 22 pF + Rz, hold    |
 groca_divider: VREF -2k- tap -1.8M- switch  | groca_feedback: 1.98 MOhm / 20 kOhm           |
                                             +-----------------------------------------------+
 groca_ctrl (SystemVerilog): CLK/2 -> chop, TM decode -> mux and divider, amp_hold until release, READY count
```

| Pin | Direction | Function |
|---|---|---|
| AVDD | supply | 1.62 to 1.98 V, analog blocks |
| DVDD | supply | equal to AVDD, controller and interface cells |
| VSS | ground | |
| INP | analog in | signal electrode, VREF +/- 4 mV, through 10 kOhm |
| VREF | analog in | 0.9 V from the SoC |
| CLK | digital in | 240 kHz |
| PD | digital in | power-down, active high |
| TM1, TM0 | digital in | 00 normal, 01 input to VREF, 10 input toggles VREF and VREF - VREF/900, 11 as 00 |
| OUT | analog out | VREF + 100 (INP - VREF) |
| READY | digital out | high once OUT has settled |

## Results

Every figure below comes from the CI run of commit 50580ec: `.ci/run` on a clean clone with an empty HOME, which runs pytest and `signoff run` on every configuration in `signoff/`, side by side. It took 25 min 14 s on 8 cores, alone on the machine. The verdict was SIGNOFF PASS for `groca` (30 of 30 rows, faults 1 of 1), for `groca_core` and for the five blocks drawn since (groca_bias, groca_stage2, groca_feedback, groca_divider and groca_inmux, each with its row on its own deck, see the layout section). `groca_macro`, the whole macro drawn, passed its DRC, LVS, LEF check and extraction, and its function row at tt on the flat extraction with the controller as transistors read 39.988 dB (column "Flat macro"). That figure is not trusted. The CI run of 2493f14 (27 min 24 s, the same figures in every other row) also checks that the chopper phase switches on every CLK period, and it found that the flat controller had lost its state at four CLK edges of that run. The run had still read a gain inside the limit (DR-50). So groca_macro's function row stands in `signoff/pending` again, and the CI run of 3db0941 (29 min 27 s, exit 0, with light runs of the model beside it) gives groca_macro SIGNOFF OPEN. In the groca run all six blocks are extracted from their layouts (capacitance only), as the run's netlists folder shows. Note that signoff's own table labels those rows "on the schematic". Every row of groca.toml gave the same figure as in the CI run of 44a2164, before the macro was assembled, except the flow rows: the controller's flow now has the macro's pins and die and no clkdlybuf4s cells, and its setup slack is 2497.792 ns and its hold slack 0.139 ns (0.115 ns before). The last column gives the CI run of 185fe89, in which only the core was drawn and the other blocks were simulated from their schematics with estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and MIM high) and ff_hot (ff, 1.98 V, 85 C, resistors and MIM low). Rows with 10 samples are the fixed-seed mismatch run at tt, given as the range or the worst sample, and startup_mismatch is the fixed-seed run of 30 samples at ss_cold. The noise figure is an estimate from .noise, since ngspice has no periodic noise analysis.

| Row | Limit | tt | ss_cold | ff_hot | Flat macro (groca_macro): tt | Core only drawn (185fe89): tt, ss_cold, ff_hot |
|---|---|---|---|---|---|---|
| noise: input noise, 0.5 to 250 Hz (estimate) | at most 1.0 uVrms | 0.539 | 0.572 | 0.545 | | 0.533, 0.566, 0.539 |
| noise_stretch | at most 0.6 uVrms (stretch) | 0.539 | 0.572 | 0.545 | | 0.533, 0.566, 0.539 |
| offset: residual input offset, 10 samples | within +/-100 uV | -22.6 to -1.7 |  |  | | -29.1 to -5.2 |
| ripple: chopper ripple at OUT | at most 80 mVpp | 3.9 | 6.0 | 3.4 | | 4.6, 6.4, 4.0 |
| ripple_mismatch, 10 samples | at most 80 mVpp | 39.9 |  |  | | 28.7 |
| ripple_stretch, 10 samples | at most 30 mVpp (stretch) | 39.9 |  |  | | 28.7 |
| gain: external 1 mV step | 39.8 to 40.2 dB | 39.991 | 39.989 | 39.986 | | 39.991, 39.990, 39.984 |
| gain_testmode: TM=10 step | 39.8 to 40.2 dB | 39.993 | 39.995 | 39.987 | | 39.992, 39.995, 39.985 |
| wake: PD falling to OUT within 1 % | at most 250 us | 116.4 | 150.3 | 87.2 | | 105.7, 138.6, 81.8 |
| model_wake: model against transistors | at most 20 % | 0.17 | 0.28 | 0.08 | | 0.18, 0.12, 0.44 |
| ready: READY after PD falling | at most 250 us | 225.8 | 234.2 | 217.5 | | 221.7, 230.0, 217.5 |
| ready_after_settle: READY after OUT settled | at least 0 us | 109.4 | 83.8 | 130.3 | | 115.9, 91.4, 135.7 |
| supply_current: AVDD, running | at most 60 uA at tt | 34.0 |  |  | | 35.1 |
| powerdown_current: AVDD, PD high | at most 0.5 uA | 0.0002 | 0.0002 | 0.0008 | | 0.0002, 0.0002, 0.0009 |
| function_tt: gain over +/-4 mV, controller acting | 39.8 to 40.2 dB at tt | 39.991 |  |  | 39.988, not trusted (DR-50) | 39.991 |
| function: the same at every corner | 39.8 to 40.2 dB | 39.991 | 39.989 | 39.985 | | 39.991, 39.990, 39.984 |
| range_high: OUT highest, +4 mV | at most 1.4 V | 1.299 | 1.299 | 1.298 | | 1.299, 1.299, 1.297 |
| range_low: OUT lowest, -4 mV | at least 0.4 V | 0.496 | 0.494 | 0.495 | | 0.495, 0.493, 0.494 |
| stability: phase margin, either chopper phase | at least 60 deg | 89.3 | 89.3 | 89.3 | | 89.1, 89.1, 89.0 |
| startup: bias within 5 % after PD falling or a 10 us supply ramp | at most 25 us | 14.6 | 17.5 | 12.7 | | 14.3, 17.0, 12.5 |
| startup_mismatch: the same over 30 samples, bias_ok rising in every part (own row) | at most 25 us |  | 16.8 to 18.0 |  | | 16.5 to 17.8 |
| logic_bench: failed checks of the controller bench around the model | 0 | 0 |  |  | | 0 |
| logic_reset: unknown outputs after reset | 0 | 0 |  |  | | 0 |
| flow_route: violations of the routed controller | 0 | 0 |  |  | | 0 |
| flow_setup: worst setup slack, slow and fast, 5 % derate | at least 0 ns | 2497.792 |  |  | | 2497.765 |
| flow_hold: worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.139 |  |  | | 0.115 |
| ready_tm_change: READY falling after a TM change (own row) | at most 100 ns | 1.4 | 1.8 | 1.3 | | 1.4, 1.8, 1.3 |
| wake_out_high: OUT highest through the wake (own row) | at most 1.4 V | 0.999 | 1.000 | 0.998 | | 0.999, 0.999, 0.997 |
| wake_out_low: OUT lowest through the wake (own row) | at least 0.4 V | 0.895 | 0.894 | 0.894 | | 0.895, 0.893, 0.894 |
| hold_deviation: OUT from VREF while held, PD falling to release (own row) | at most 10 mV | 1.59 | 5.40 | 1.31 | | 1.59, 5.53, 1.35 |
| entry_out_high: OUT highest after PD rises at -4 mV (own row) | at most 1.4 V | 0.900 | 0.900 | 0.900 | | 0.900, 0.900, 0.900 |
| entry_out_low: OUT lowest after PD rises at -4 mV (own row) | at least 0.4 V | 0.499 | 0.498 | 0.497 | | 0.499, 0.499, 0.498 |
| noise of groca_core.toml, core alone extracted | at most 1.0 uVrms | 0.533 | 0.566 | 0.539 | | 0.533, 0.566, 0.539 |

The rows of the logic bench, the reset test and the flow run at one corner, since no transistor corner bears on them, and the flow times the controller at its own slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. The supply current row is held at tt only, as the specification sets it; the offset bench printed 34.0 uA at tt, 25.8 uA at ss_cold and 46.3 uA at ff_hot. The nominal offset was -10.9, -8.3 and -24.0 uV. The model's wake-up agrees with the transistors' within 0.28 %. Against the run with only the core drawn, the wake-up is 5 to 12 us slower and the supply current 1 uA lower, because the drawn bias runs 3.3 % lower in current and the extracted Cc reads about 4 % high (see the layout section). The noise stretch goal is met at the three corners. The ripple stretch goal of 30 mVpp is missed by one of the 10 samples of this run (39.9 mVpp) and in the mismatch records, and stands in `signoff/pending`; the extracted blocks have other device instances than their schematics, so the same seeds give other draws than in the earlier run. The three planted faults of the drawn blocks are caught on the extracted blocks: the lower mirror drawn at the wrong length by groca_core's LVS, the Miller plate on OUT by groca_stage2's phase margin (-112 to -101 deg), and eight parallel units in the gain network by groca_feedback's gain (38.979 to 38.985 dB).

The records that are too long for CI are in `doc/`, each made by its make target with only the core extracted, before the other blocks were drawn; they are to be made again on the finished macro. Over two draws of 30 samples at each corner (`doc/mismatch.md`, `make mismatch` and `make mismatch SEED=2` on the circuit of commit 8a7f824) the residual offset has |mean| + 3 sigma of 34.7 uV at tt, 39.6 uV at ss_cold and 50.6 uV at ff_hot, against the design budget of 70 uV and the specification's 100 uV, and its worst samples are -29.1, -30.1 and -43.3 uV. The worst ripple there is 36.7, 31.9 and 46.2 mVpp. The start-up bench wakes in every one of the 60 samples at each corner, with bias_ok risen and the currents settled 14.0 to 14.8 us (tt), 16.5 to 17.8 us (ss_cold) and 12.3 to 12.8 us (ff_hot) after PD falls or the supply ramp. Most of the offset's mean is systematic and comes from the cascodes at L = 6 (see the design note on it). The gain, TM=10 gain and TM=01 records were not made again for this design. On commit b123801 (`doc/mismatch.md` of that commit) the gain spread with a sigma of 0.004 dB, the TM=10 gain with 0.008 dB, and the TM=01 reading differed from the normal-mode offset by 0.13 uV on average. The split of the residual offset by device group at ss_cold (`doc/offset_breakdown.md`, made before the larger cascodes) put three quarters of its variance on the unchopped cascodes.

The supply records (`doc/ramp.md`, `make ramp` on the circuit of commit 8a7f824) show READY rising after OUT has settled on both ramps of AVDD and DVDD with PD low at every corner: 117, 91 and 127 us after it on a 1 ms ramp and 122, 98 and 108 us after it on a 10 ms ramp, at tt, ss_cold and ff_hot. In that record's dip of AVDD to 1.2 V for 20 us while running, with the bias from its schematic, READY fell 1.3, 1.5 and 1.1 us after AVDD left its level at tt, ss_cold and ff_hot, and rose again 91 to 136 us after OUT had settled. The drawn bias is slower: in a review run of the same dip at ss_cold with every block extracted, READY fell more than 2 us after AVDD started to fall, and OUT had already moved before it fell (DR-51 in the design review). On the 10 ms ramp at ff_hot the margin rests on the headroom sensor's release (1.548 V in that run), since OUT still follows AVDD by about 0.9 mV between 1.59 and 1.98 V: a part whose sensor releases under about 1.527 V, 1.7 sigma low, would raise READY before OUT has settled. The ramps have not been run over mismatch, and that case stands in `signoff/pending`. The sensor itself (`doc/sensor.md`, `make sensor`, 30 samples at each corner) releases at 1.490 to 1.578 V and trips at 1.473 to 1.563 V, with a sigma of 12.5 to 13.7 mV; its mean release plus 4 sigma is 1.567, 1.556 and 1.605 V at tt, ss_cold and ff_hot, below 1.62 V at each of them, and its least trip lies 32 to 96 mV above the knee of the core's cascode branch. `doc/bias_headroom.md` (`make headroom`) gives the Vds - Vdsat of every device that sets a bias node at the three corners. The crossings of the specification's ranges (`doc/crossings.md`) were made before these changes and were not made again. On the model at each corner's parameters (`make model-records`), the gain is linear over +/-4 mV by construction (`doc/model_linearity.md`) and a 2 s output spectrum gives an in-band noise within 0.6 % of the estimate the model was sized from (`doc/model_spectrum.md`). Those records, and the parameters in `model/params/`, are still those of the circuit of 185fe89, with only the core drawn. The model bench of each CI run writes the parameters of the circuit as drawn, and both are to be made again on the finished macro.

The datasheet (`doc/datasheet.md`) gives the pins, the electrical characteristics at each corner, the power-up sequence and READY's timing, the production tester's offset and gain procedures, the model's parameters and the main curves.

## Layout

groca is one hard macro of 440.0 x 259.0 um (113 960 um2), drawn by `layout/groca.tcl` and built by `make macro` into `build/macro/groca.gds` and `build/macro/groca.lef`. The script reads the six drawn blocks and the controller's GDS from the stock OpenROAD flow, places them, adds the controller's twelve interface cells in two rows of kit cells, and draws the rings and every wire between the blocks. Wires run in the channels between blocks, horizontal on metal 3 and vertical on metal 4, so any two cross freely. INP and VREF enter on the left edge into the input mux and the divider, the core and stage 2 follow with the bias above stage 2, and the gain network drives OUT on the right edge. The controller sits under the core inside a guard ring, with its digital pins on the bottom edge, and the chopper phase runs to the core on its own track between VSS shields. AVDD and VSS are rings, DVDD feeds only the controller and its interface cells, and VSS is the one net that taps the substrate. The whole macro passes DRC in both decks, LVS against the analog netlists with the controller's gate-level netlist (`write_cdl` from the flow's database) and the interface cells, and the LEF check, and `signoff/groca_macro.toml` runs the function row at typical on its flat extraction, where the controller is transistors too. That row is open. At the deck's 100 ns maximum step, ngspice takes a first step of 0.8 ns instead of 0.2 ns at some CLK edges, and within that step the flat controller's flops can flip. This happened at tt in CI, and in 14 of 30 samples at ss_cold (`make macro-mismatch` on 50580ec, `doc/macro_mismatch.md`: 3 samples lost READY, 11 read gains 0.025 to 0.11 dB off). The run now checks that the chopper phase switches on every CLK period, so such a run fails. Two of those samples were clean with a 20 ns step, reltol 1e-4 or trtol 1, at about twice the run time, which CI's 30 minutes do not hold; the row and the record stand in `signoff/pending` (DR-50). The datasheet gives the pins with their coordinates and the keep-outs.

![groca macro](doc/groca_layout.png)

The macro as drawn, rendered by `make plots`: the divider and input mux on the left, the core with the controller's guard ring under it, stage 2 with the bias above it, and the gain network on the right.

| Block | Outline (um) | Area (um2) | Devices (um2) | Utilisation |
|---|---|---|---|---|
| groca_inmux | 35.6 x 34.7 | 1,235 | 118 | 10% |
| groca_divider | 83.5 x 132.5 | 11,061 | 9,198 | 83% |
| groca_core | 108.6 x 162.9 | 17,688 | 3,997 | 23% |
| groca_stage2 | 123.6 x 140.2 | 17,331 | 16,401 | 95% |
| groca_feedback | 55.8 x 201.9 | 11,267 | 10,471 | 93% |
| groca_bias | 91.1 x 74.5 | 6,786 | 1,851 | 27% |
| groca_ctrl | 90.0 x 41.2 | 3,708 | 1,630 | 44% |
| groca | 440.0 x 259.0 | 113,960 | 69,077 in blocks | 61% |

The table comes from `$PYTHON_EXE layout/floorplan.py build/macro/groca.gds`: each block's outline as placed, the bounding boxes of the device and kit cells in it, and their share of the outline. The blocks fill 61 % of the macro, against the plan's estimate of about 80 000 um2 for the whole. The rest is the rings, the channels and the columns' unequal heights: the gain network is 202 um tall and the core with the controller under it about 230 um, while the input column and stage 2 with the bias are shorter. The core keeps its outline, whose upper left is empty above the drivers (DR-43): the three bias lines enter its inner ports through that space from the channel above it, and a narrower core could take up to about 45 um off the macro's width (about 11 600 um2), but only by redrawing the block whose noise row and matching all hold.

Every analog block is drawn by its own Magic script in `layout/`, which places the kit's own device generators and draws the wires with the matching that the block needs, through a few drawing helpers that the scripts share (`layout/draw.tcl`). `make layout` draws all six into `build/layout/`. Each block has a configuration of its own (`signoff/BLOCK.toml`) that checks its DRC, LVS and extraction and holds its row on a short deck, while `signoff/groca.toml` simulates every whole-circuit bench with all six blocks extracted (capacitance only). Every block has zero DRC errors in the kit's KLayout deck and in Magic's full rules, and its LVS matches. The figures come from the CI run of 44a2164, and the rows are at tt, ss_cold and ff_hot on the extracted block.

| Block | Size (um) | Area (um2) | LVS | Wiring (fF) | Matching as drawn | Row on the block alone |
|---|---|---|---|---|---|---|
| groca_bias | 91.1 x 74.5 | 6 786 | 72 devices, 8 ports | 866 | the beta multiplier's 16 K units in one row with the unit device in the middle and a dummy at each end; its two resistors as eight 31.25 um segments interleaved ABBA ABBA; the PMOS mirror pair side by side; the sensor's five mirror units in one row; start-up, sensor and timer in rows of their own; the bias lines kept from PD, pdb and the timer by VSS or AVDD tracks | startup 14.42, 17.21, 12.53 us (start-up deck) |
| groca_core | 108.6 x 162.9 | 17 688 | 81 devices, 10 ports | 1 287 | see below | noise 0.533, 0.566, 0.539 uVrms (noise deck) |
| groca_stage2 | 123.6 x 140.1 | 17 331 | 27 devices, 8 ports | 1 458 | Cc as two columns of three stacked MIM units with OUT on metal 3 and 5 and the zero plate on metal 4; the common source and its replica in one NMOS row, the ten load units beside the replica's four in one PMOS row, a dummy at each end; the hold gates on the OUT track; the vbp filter as 48 equal segments of 89.5 um | stability 89.37, 89.37, 89.38 deg (loop-gain deck) |
| groca_feedback | 55.8 x 201.7 | 11 267 | 20 devices, 4 ports | 65 | 22 units in one row, D S P S P S P S P S P S S P S P S P S P S D (dummy, series, parallel), each 381 um unit two 190.5 um strips in series; the two legs' centroids 0.1 unit apart | gain 39.996, 39.997, 39.990 dB (settled operating points) |
| groca_divider | 83.5 x 132.5 | 11 061 | 61 devices, 4 ports | 110 | 62 units in one row, the 29 parallel interleaved through the 31 series with centroids 0.03 unit apart and a shorted dummy at each end; the enable switch at the VSS end in its own ring | gain_testmode 39.995, 39.996, 39.989 dB (settled operating points) |
| groca_inmux | 35.6 x 34.7 | 1 235 | 14 devices, 9 ports | 107 | three legs alike, each a two-finger gate pair with amp_in on its middle strip; the VREF and tap legs either side of the INP leg, their resistors mirrored outside them | offset -8.9, -7.8, -29.8 uV (short chopped run) |

The six blocks add up to 65 368 um2, against the plan's 60 500 um2 for the same blocks (the macro's wiring, rings and controller come on top). Stage 2 is a third over its plan because its filter and its two transistor rows leave an empty corner beside the capacitor, and the bias is larger than planned because its start-up, sensor and timer each have their own row and guard ring. Each block's row also holds over 30 fixed-seed mismatch samples at ss_cold on the extracted block (`signoff sim signoff/BLOCK.toml BENCH --corner ss_cold --samples 30`, run while drawing): start-up 16.65 to 18.17 us, phase margin 89.32 to 89.39 deg, gain 39.986 to 40.008 dB, TM=10 gain 39.979 to 40.015 dB, and offset -24.2 to +5.9 uV, each deck with the other blocks as schematics.

Two figures move with the drawing. The bias's resistor is drawn as eight interleaved segments, and the kit's model adds a contact head to every segment, so the unit current is 3.3 % below the schematic's at every corner (0.957 against 0.989 uA at tt) and the wake-up is a few percent slower (the design note on the bias resistor's heads, DR-46). Magic counts the metal-3 to metal-4 and metal-4 to metal-5 overlap under the stacked MIM as wiring, although the capacitor's own plates shield it, so the extracted Cc is about 4 % above its drawn value and the benches see a slightly slower loop than the silicon should have (DR-45).

![Drawn blocks](doc/groca_blocks_layout.png)

From left to right: input mux, divider, core, stage 2, gain network and bias, at one scale, rendered by `make plots`.

The core (groca_core) is drawn by `layout/groca_core.tcl`. The input pair is two rows of 18 fingers in ABBA over BAAB with a dummy at each end, the tail units sit in one row centred on the axis, and the top sources are two rows in AABBBBAA over BBAAAABB. Each chopper is built from pairs of cells, the right one mirrored, so each phase couples equally into both sides (within 0.06 fF on inp and inn in the extraction). The lower mirror is a 2 x 2 cross-coupled pair with the level-shift resistor under it, and the nonoverlap drivers sit to the left of CH1 with each phase reaching its chopper on that chopper's axis. The PMOS cascodes are W96 L6, drawn as a 2 x 2 common-centroid pair (rows B A over A B) of two W24 fingers a unit with a dummy finger at each outer end, CH2 in the gap of the lower row, and one channel between the rows in which each folding-node and drain track has its twin's neighbours, with AVDD shields between groups. Guard rings surround every group.

![groca_core layout](doc/groca_core_layout.png)

## Building and checking

The project needs the tools of this machine's image: ngspice, xschem, Magic, netgen and KLayout (its Python module under `$PYTHON_EXE`), Icarus Verilog, OpenROAD with Yosys and the OpenROAD flow scripts under `$FLOW_HOME`, Tcl, Python 3 with venv, and `signoff`, the sign-off command installed on this machine. `signoff` judges every row of the specification at each corner, and for each drawn block also DRC, LVS and the extracted netlist. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make          # netlist the schematics, compile the controller, draw the blocks, run the whole circuit at tt
make test     # pytest, signoff run on every configuration in signoff/, and the pending list
```

Both commands set up what they need on a fresh machine (a Python venv under `build/` with numpy, pytest and matplotlib). `make sim-BENCH` runs any bench of `benches/` at tt on the schematics, for example `make sim-wake`, while `signoff sim signoff/groca.toml BENCH --corner tt` runs it as the sign-off does, with every block extracted. `make layout` draws the six blocks into `build/layout/`, `make macro` assembles the macro into `build/macro/` (its GDS, its LEF and the netlist that its LVS compares with, running the controller's flow first where needed), and `make plots` renders the pictures into `doc/`.

The model bench (`benches/model.py`, run by signoff at each corner) simulates the loop, the chopped amplifier released from its hold and the noise estimate on the corner's netlists, writes the model's parameters, runs the model's wake-up in Icarus and the transistor wake-up of the whole macro, and prints the difference. `make model-params` keeps its parameter files in `model/params/` for SoC simulations. The controller has a self-checking testbench around the model and a reset test (`benches/logic.sh`), and `make flow` runs it through the stock OpenROAD flow for sky130hd and times the routed result at the slow and fast corners with a 5 % derate (`flow/run.sh`).

The records that are too long for CI are make targets that write their tables into `doc/`, failures included: `make crossings` (each block's shortest bench at the three crossings of the specification's ranges), `make mismatch` (30 samples of the gain, TM=10 gain, offset and start-up benches, and the TM=01 offset beside the offset over the same samples; `SEED=N` adds the offset and the start-up at every corner over another draw of 30 and pools both draws; `MISMATCH_RUNS`, `OFFSET_CORNERS` and `STARTUP_CORNERS` pick the runs), `make sensor` (the headroom sensor's trip and release on a slow AVDD sweep over 30 samples at each corner, beside the core branch's knee), `make headroom` (Vgs - Vth and Vds - Vdsat of every device in the bias at the start-up bench's settled point), `make offset-breakdown` (the residual offset of a few samples at ss_cold split by device group), `make ramp` (1 ms and 10 ms supply ramps with PD low, and a dip of AVDD to 1.2 V while running), and, on the model at each corner's parameters, `make model-records` (the gain over the input range in 0.1 mV steps and a 2 s output spectrum with noise and ripple). `make wake-plot` draws the datasheet's wake-up plot from the last `signoff run`. The transistor records run through `benches/records.toml`, a configuration outside `signoff/` that includes the sign-off one and adds the crossing corners, so CI never runs them. `make mismatch JOBS=6` takes about two hours on 6 cores, and `make ramp` about an hour on 3 cores.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, one block a file (`arrays.tcl` types out the two resistor arrays) |
| `layout/` | one Magic script for each drawn block (`groca_bias.tcl`, `groca_core.tcl`, `groca_stage2.tcl`, `groca_feedback.tcl`, `groca_divider.tcl`, `groca_inmux.tcl`), the macro's (`groca.tcl`), the drawing helpers they share (`draw.tcl`: boxes, vias, tracks and stubs, device placement, rings, ports), `render.py` for the pictures and `floorplan.py` for the macro's area and pin tables |
| `spice/` | the levels above the leaves: `groca_amp`, `groca`, the controller's co-simulation wrapper, and `groca_macro`, the top that the macro's LVS compares with |
| `rtl/` | the controller |
| `model/` | the real-number model and its parameters at each corner (`params/`, written by `make model-params`) |
| `flow/` | the controller's OpenROAD configuration, constraints, the script that runs the flow and times the result, and `write_cdl.tcl`, which writes its gate-level netlist for the macro's LVS |
| `benches/` | ngspice decks, `measure.py`, which reads their waveforms, the model bench (`model.py` with its block decks), the controller's testbenches, the records' configuration and table writers |
| `signoff/` | the sign-off configurations (`groca.toml` for the whole macro on transistors with every block extracted, one for each drawn block with its row on its own deck, and `groca_macro.toml` for the whole macro drawn and extracted flat), the locked limits and the pending list |
| `tests/` | pytest of the measurement and record scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, the records and the plots |
