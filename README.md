# groca

groca is a chopper-stabilized ECG amplifier, delivered as a hard macro on SKY130 to a wearable sensor SoC. It amplifies the signal electrode at INP by 40 dB about the reference electrode at VREF (0.9 V), with about 1 uVrms of input noise from 0.5 to 250 Hz, into a 2 pF sampling load. It wakes from power-down in under 250 us, so firmware can power it only around each sample burst, and a test mode lets the production tester read its offset and gain.

The amplifier is a non-inverting stage around a two-stage chopped op-amp. The first stage chops its input (CH1), its folding nodes (CH2) and its lower mirror (CH3) at 120 kHz, so the offset and flicker noise of the input pair, its top current sources and the lower mirror are moved out of the band. The PMOS cascodes stay unchopped and are sized for their share of the residual offset. A common-source stage with Miller compensation drives OUT, and two res_high_po unit arrays set the gain to exactly 1 + 99.

In power-down every bias is clamped and the controller is held in reset. Stage 2 is held at its operating point from then until the controller releases it, two CLK edges after the bias is good: a transmission gate ties OUT to VREF and out1 sits on a replica of the common-source device, so the Miller capacitor already holds its running voltage at release. OUT therefore never leaves its range at wake-up, and it only has to settle by the signal itself.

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

Every figure below, outside the parentheses, comes from the CI run of commit 7ddb821: `.ci/run` on a clean clone with an empty HOME, which runs pytest and `signoff run` on `signoff/groca.toml` and `signoff/groca_core.toml`. It took 19 min 8 s on 8 cores. The verdict was SIGNOFF PASS for both. In the groca run the core is extracted from its layout (capacitance only) and every other block is simulated from its schematic. Note that signoff's own table labels those rows "on the schematic", although the run's netlists folder holds the core as extracted by Magic. The figure in parentheses comes from the real-number model in the same run (rows model and wake) or, for the other analog rows, from `signoff sim signoff/groca.toml BENCH --schematic` with the core from its schematic too, on the design before the controller's mux handover was mended (commit 94a1b38). The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and MIM high) and ff_hot (ff, 1.98 V, 85 C, resistors and MIM low). Rows with 10 samples are the fixed-seed mismatch run at tt, given as the range or the worst sample. The noise figure is an estimate from .noise, since ngspice has no periodic noise analysis.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| noise: input noise, 0.5 to 250 Hz (estimate) | at most 1.0 uVrms | 0.536 (0.537) | 0.575 (0.575) | 0.538 (0.539) |
| noise_stretch | at most 0.6 uVrms (stretch) | 0.536 (0.537) | 0.575 (0.575) | 0.538 (0.539) |
| offset: residual input offset, 10 samples | within +/-100 uV | -30.2 to 20.0 (-28.4 to 24.0) |  |  |
| ripple: chopper ripple at OUT | at most 80 mVpp | 4.1 (2.6) | 6.3 (3.1) | 3.8 (2.3) |
| ripple_mismatch, 10 samples | at most 80 mVpp | 42.0 (20.2) |  |  |
| ripple_stretch, 10 samples | at most 30 mVpp (stretch) | 42.0, missed (20.2) |  |  |
| gain: external 1 mV step | 39.8 to 40.2 dB | 39.991 (39.992) | 39.988 (39.989) | 39.984 (39.986) |
| gain_testmode: TM=10 step | 39.8 to 40.2 dB | 39.993 (39.993) | 39.995 (39.996) | 39.986 (39.987) |
| wake: PD falling to OUT within 1 %, transistors (model) | at most 250 us | 100.2 (100.1) | 139.2 (139.1) | 74.1 (73.9) |
| model_wake: model against transistors | at most 20 % | 0.11 | 0.09 | 0.31 |
| ready: READY after PD falling, transistors (model) | at most 250 us | 213.3 (213.3) | 221.7 (221.7) | 209.2 (209.2) |
| ready_after_settle: READY after OUT settled | at least 0 us | 113.1 | 82.5 | 135.0 |
| supply_current: AVDD, running | at most 60 uA at tt | 32.1 (32.0) |  |  |
| powerdown_current: AVDD, PD high | at most 0.5 uA | 0.0002 (0.0001) | 0.0001 (0.0001) | 0.0005 (0.0005) |
| function_tt: gain over +/-4 mV, controller acting | 39.8 to 40.2 dB at tt | 39.991 (39.991) |  |  |
| function: the same at every corner | 39.8 to 40.2 dB | 39.991 (39.991) | 39.988 (39.989) | 39.984 (39.985) |
| range_high: OUT highest, +4 mV | at most 1.4 V | 1.299 (1.300) | 1.299 (1.300) | 1.298 (1.298) |
| range_low: OUT lowest, -4 mV | at least 0.4 V | 0.496 (0.498) | 0.494 (0.497) | 0.495 (0.497) |
| stability: phase margin, either chopper phase | at least 60 deg | 89.2 (89.2) | 89.3 (89.3) | 89.2 (89.2) |
| startup: bias within 5 % after PD falling or a 10 us supply ramp | at most 25 us | 10.5 (10.4) | 11.7 (11.6) | 10.0 (7.4) |
| logic_bench: failed checks of the controller bench around the model | 0 | 0 of 2561 |  |  |
| logic_reset: unknown outputs after reset | 0 | 0 |  |  |
| flow_route: violations of the routed controller | 0 | 0 |  |  |
| flow_setup: worst setup slack, slow and fast, 5 % derate | at least 0 ns | 2497.8 |  |  |
| flow_hold: worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.115 |  |  |
| ready_tm_change: READY falling after a TM change (own row) | at most 100 ns | 1.4 | 1.8 | 1.3 |
| wake_out_high: OUT highest through the wake (own row) | at most 1.4 V | 1.001 (1.001) | 1.062 (1.061) | 0.998 (0.998) |
| wake_out_low: OUT lowest through the wake (own row) | at least 0.4 V | 0.896 (0.896) | 0.889 (0.887) | 0.895 (0.896) |
| entry_out_high: OUT highest after PD rises at -4 mV (own row) | at most 1.4 V | 0.900 (0.900) | 0.900 (0.900) | 0.900 (0.900) |
| entry_out_low: OUT lowest after PD rises at -4 mV (own row) | at least 0.4 V | 0.500 (0.500) | 0.500 (0.500) | 0.499 (0.499) |
| noise of groca_core.toml, core extracted | at most 1.0 uVrms | 0.536 | 0.575 | 0.538 |

The model's own figures sit beside the transistor ones only where the model bench compares them (wake and READY), and the model bench's parameters at each corner are listed in the datasheet. The rows of the logic bench, the reset test and the flow run at one corner, since no transistor corner bears on them, and the flow times the controller at its own slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. The supply current row is held at tt only, as the specification sets it; the offset bench printed 32.1 uA at tt, 24.0 uA at ss_cold and 44.7 uA at ff_hot. The ripple stretch goal is missed with the core extracted (42.0 mVpp, 3 of 10 samples over 30 mVpp). The schematic wake at ff_hot in parentheses of the earlier design was 51.8 us, because the input mux then floated for one CLK period at release and the kick happened to help (see the design note on the input mux at release), so it is not given beside the 74.1 us of this run.

The records that are too long for CI are in `doc/`, each made by its make target with the core extracted. Over 30 samples (`doc/mismatch.md`) the gain spreads with a sigma of 0.004 dB (worst 39.980 dB) and the TM=10 gain with 0.008 dB (worst 39.976 dB); the residual offset stays within -32.4 uV at tt, -55.2 uV at ss_cold and -39.2 uV at ff_hot, and the worst ripple is 42.0, 34.6 and 53.5 mVpp. The TM=01 reading differs from the normal-mode offset by 0.13 uV on average (worst 0.22 uV) over the same samples. That record was made on commit b123801, before the mux handover was mended, which acts only in the first CLK periods after release; the nominal gain, TM=10 gain and offset of this CI run differ from those of the CI run of 94a1b38 by at most 0.001 dB and 0.1 uV. At the three crossings of the specification's ranges (`doc/crossings.md`, made after the change) every binding row is met, and only the noise stretch goal is missed (0.653 uVrms at ff, 1.98 V, 85 C with the passives high). The 1 ms supply ramp with PD low (`doc/ramp.md`, made after the change) shows READY rising 30.0 us (ss_cold) and 116.3 us (ff_hot) before OUT has settled, because bias_ok fires while AVDD is still below the bias's headroom; until that is mended, PD must be held high until AVDD is in range. This stands in `signoff/pending`. On the model at each corner's parameters (`make model-records`), the gain is linear over +/-4 mV by construction (`doc/model_linearity.md`) and a 2 s output spectrum gives an in-band noise within 0.6 % of the estimate the model was sized from (`doc/model_spectrum.md`).

The datasheet (`doc/datasheet.md`) gives the pins, the electrical characteristics at each corner, the power-up sequence and READY's timing, the production tester's offset and gain procedures, the model's parameters and the main curves.

## Layout

The chopped first stage and its drivers (groca_core) are drawn by one Magic script, `layout/groca_core.tcl`, which places the kit's own device generators and draws the wires. The input pair is two rows of 18 fingers in ABBA over BAAB with a dummy at each end, the tail units sit in one row centred on the axis, and the top sources are two rows in AABBBBAA over BBAAAABB. Each chopper is built from pairs of cells, the right one mirrored, so each phase couples equally into both sides (within 0.06 fF on inp and inn in the extraction). The lower mirror is a 2 x 2 cross-coupled pair with the level-shift resistor under it, and the nonoverlap drivers sit to the left of CH1 with each phase reaching its chopper on that chopper's axis. Guard rings surround every group.

The block is 108.6 x 114.8 um (12 465 um2). In the CI run it has zero DRC errors in the kit's KLayout deck and in Magic's full rules, LVS matches the schematic (81 devices, 10 ports), and the extraction (capacitance only) adds 851 fF of wiring. The blocks that are not drawn yet (bias, stage 2, gain network, divider, input mux) are simulated from their schematics with estimated wire loads.

![groca_core layout](doc/groca_core_layout.png)

## Building and checking

The project needs the tools of this machine's image: ngspice, xschem, Magic, netgen and KLayout (its Python module under `$PYTHON_EXE`), Icarus Verilog, OpenROAD with Yosys and the OpenROAD flow scripts under `$FLOW_HOME`, Tcl, Python 3 with venv, and `signoff`, the sign-off command installed on this machine. `signoff` judges every row of the specification at each corner, and for the drawn core also DRC, LVS and the extracted netlist. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make          # netlist the schematics, compile the controller, draw the core, run the whole circuit at tt
make test     # pytest, signoff run on every configuration in signoff/, and the pending list
```

Both commands set up what they need on a fresh machine (a Python venv under `build/` with numpy, pytest and matplotlib). `make sim-BENCH` runs any bench of `benches/` at tt on the schematics, for example `make sim-wake`, while `signoff sim signoff/groca.toml BENCH --corner tt` runs it as the sign-off does, with the core extracted. `make layout` draws the core into `build/layout/` and `make plots` renders its picture into `doc/`.

The model bench (`benches/model.py`, run by signoff at each corner) simulates the loop, the chopped amplifier released from its hold and the noise estimate on the corner's netlists, writes the model's parameters, runs the model's wake-up in Icarus and the transistor wake-up of the whole macro, and prints the difference. `make model-params` keeps its parameter files in `model/params/` for SoC simulations. The controller has a self-checking testbench around the model and a reset test (`benches/logic.sh`), and `make flow` runs it through the stock OpenROAD flow for sky130hd and times the routed result at the slow and fast corners with a 5 % derate (`flow/run.sh`).

The records that are too long for CI are make targets that write their tables into `doc/`, failures included: `make crossings` (each block's shortest bench at the three crossings of the specification's ranges), `make mismatch` (30 samples of the gain, TM=10 gain and offset benches, and the TM=01 offset beside the offset over the same samples), `make ramp` (a 1 ms supply ramp with PD low), and, on the model at each corner's parameters, `make model-records` (the gain over the input range in 0.1 mV steps and a 2 s output spectrum with noise and ripple). `make wake-plot` draws the datasheet's wake-up plot from the last `signoff run`. The transistor records run through `benches/records.toml`, a configuration outside `signoff/` that includes the sign-off one and adds the crossing corners, so CI never runs them. `make mismatch JOBS=6` takes about two hours on 6 cores.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, one block a file (`arrays.tcl` types out the two resistor arrays) |
| `layout/` | `groca_core.tcl`, the Magic script that draws the core, and `render.py` for its picture |
| `spice/` | the levels above the leaves: `groca_amp`, `groca`, and the controller's co-simulation wrapper |
| `rtl/` | the controller |
| `model/` | the real-number model and its parameters at each corner (`params/`, written by `make model-params`) |
| `flow/` | the controller's OpenROAD configuration, constraints and the script that runs the flow and times the result |
| `benches/` | ngspice decks, `measure.py`, which reads their waveforms, the model bench (`model.py` with its block decks), the controller's testbenches, the records' configuration and table writers |
| `signoff/` | the sign-off configurations (`groca.toml` for the whole macro, `groca_core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | pytest of the measurement and record scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, the records and the plots |
