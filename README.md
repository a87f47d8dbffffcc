# groca

groca is a chopper-stabilized ECG amplifier, delivered as a hard macro on SKY130 to a wearable sensor SoC. It amplifies the signal electrode at INP by 40 dB about the reference electrode at VREF (0.9 V), with about 1 uVrms of input noise from 0.5 to 250 Hz, into a 2 pF sampling load. It wakes from power-down in under 250 us, so firmware can power it only around each sample burst, and a test mode lets the production tester read its offset and gain.

The amplifier is a non-inverting stage around a two-stage chopped op-amp. The first stage chops its input (CH1), its folding nodes (CH2) and its lower mirror (CH3) at 120 kHz, so the offset and flicker noise of every device that sets the stage's accuracy are moved out of the band. A common-source stage with Miller compensation drives OUT, and two res_high_po unit arrays set the gain to exactly 1 + 99.

```
             +--- groca_inmux ---+           +------------------ groca_amp ------------------+
 INP --------| sel_inp           |           | groca_bias --> vbn vbp vcasp vcasn, bias_ok   |
 VREF -10k---| sel_vref   amp_in +---------->| groca_core: CH1 > lvt pair > CH2 > cascodes   |
 tap --8k----| sel_tap           |      fb ->|             CH3 on the mirror, NOR drivers    +--> OUT (2 pF)
             +-------------------+           | groca_stage2: NMOS CS, Miller Cc 22 pF + Rz   |
 groca_divider: VREF -2k- tap -1.8M- switch  | groca_feedback: 1.98 MOhm / 20 kOhm           |
                                             +-----------------------------------------------+
 groca_ctrl (SystemVerilog): CLK/2 -> chop, TM decode -> mux and divider, READY count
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

RESULTS_TABLE

## Building and checking

The project needs the tools of this machine's image: ngspice, xschem, Icarus Verilog, Tcl, Python 3 with venv, and `signoff`, the sign-off command installed on this machine. `signoff` judges every row of the specification at each corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make          # netlist the schematics, compile the controller, run the whole circuit at tt
make test     # pytest, signoff run on every configuration in signoff/, and the pending list
```

Both commands set up what they need on a fresh machine (a Python venv under `build/` with numpy and pytest). `make sim-BENCH` runs any bench of `benches/` at tt, for example `make sim-wake`.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, one block a file (`arrays.tcl` types out the two resistor arrays) |
| `spice/` | the levels above the leaves: `groca_amp`, `groca`, and the controller's co-simulation wrapper |
| `rtl/` | the controller |
| `benches/` | ngspice decks and `measure.py`, which reads their waveforms |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest of the measurement script |
| `doc/` | design review, design notes |
