# groca datasheet

groca is a chopper-stabilized biopotential amplifier for ECG, delivered as a hard macro on SKY130. It amplifies the signal electrode at INP by 40 dB about the reference electrode at VREF and drives a 2 pF sampling load. Its input noise is about 0.55 uVrms from 0.5 to 250 Hz, it wakes from power-down in under 150 us, and it draws 32 uA from AVDD while running and under a nanoampere in power-down. A test mode lets a production tester read the amplifier's offset and gain without an external source.

The amplifier is a non-inverting stage of gain 100 around a two-stage op-amp. The first stage is chopped at 120 kHz at its input, at its folding nodes and at its lower mirror, so the offset and flicker noise of every device that sets the input-referred error are moved out of the band. A Miller-compensated common-source stage drives OUT, and two arrays of equal res_high_po units set the gain and the test tap. A small controller in standard cells divides CLK for the choppers, decodes TM, sequences the power-up and raises READY once OUT has settled.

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

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| AVDD | supply | 1.62 to 1.98 V | analog blocks |
| DVDD | supply | equal to AVDD | controller and its interface cells |
| VSS | ground | 0 V | one ground for both supplies |
| INP | analog in | VREF +/- 4 mV | signal electrode, through the electrode's 10 kOhm |
| VREF | analog in | 0.9 V | reference electrode and mid-scale, held by the SoC |
| CLK | digital in | DVDD | 240 kHz, 50 % duty |
| PD | digital in | DVDD | power-down, active high |
| TM1, TM0 | digital in | DVDD | test mode, see below |
| OUT | analog out | 0.4 to 1.4 V | VREF + 100 (INP - VREF), into 2 pF |
| READY | digital out | DVDD | high while OUT is settled in the selected mode |

| TM1 TM0 | amp_in | Test divider | Use |
|---|---|---|---|
| 00 | INP | off | normal |
| 01 | VREF | off | offset test |
| 10 | VREF and the tap (VREF - VREF/900), alternating every 128 CLK cycles | on | gain test |
| 11 | INP | off | reserved, acts as 00 |

## Electrical characteristics

All figures in this section come from one CI run: `.ci/run` on a clean clone of commit 50580ec, which runs `signoff run signoff/groca.toml` (verdict SIGNOFF PASS). In it every block is simulated from its extracted layout (capacitance only), so the column "Source" says "extracted" for those rows. They equal the figures of the CI run of 44a2164, before the macro was assembled, and those of 2493f14. The gain on the whole macro extracted flat, with the controller as transistors, is not given: in that run the controller lost its state at some CLK edges through the simulator's step length, and the row stands open (see the README and DR-50 in the design review). The noise is an estimate from .noise, because ngspice has no periodic noise analysis. The mismatch rows are 10 fixed-seed samples at tt. The records over two draws of 30 in `doc/mismatch.md` (made by `make mismatch` and `make mismatch SEED=2`), the sensor's sweeps and the supply records were made before the other blocks were drawn, on the circuit of commit 8a7f824 with only the core extracted, and are quoted beside them with that source. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and MIM high) and ff_hot (ff, 1.98 V, 85 C, resistors and MIM low).

| Parameter | Condition | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| Gain | external 1 mV step, settled | 40 +/- 0.2 dB | 39.991 | 39.989 | 39.986 | extracted |
| Gain in TM=10 | tap step VREF/900 | 40 +/- 0.2 dB | 39.993 | 39.995 | 39.987 | extracted |
| Gain over +/-4 mV | controller acting | 40 +/- 0.2 dB | 39.991 | 39.989 | 39.985 | extracted |
| OUT at +4 mV, highest | ripple included | at most 1.4 V | 1.299 | 1.299 | 1.298 | extracted |
| OUT at -4 mV, lowest | ripple included | at least 0.4 V | 0.496 | 0.494 | 0.495 | extracted |
| Input noise, 0.5 to 250 Hz | estimate | at most 1 uVrms | 0.539 | 0.572 | 0.545 | extracted |
| Residual input offset | nominal | within +/-100 uV | -10.9 | -8.3 | -24.0 | extracted |
| Residual input offset | 10 samples at tt | within +/-100 uV | -22.6 to -1.7 uV | | | extracted |
| Residual input offset | two draws of 30 (`make mismatch`), abs(mean) + 3 sigma | within 100 uV | 34.7 uV | 39.6 uV | 50.6 uV | core only extracted, 8a7f824 |
| Chopper ripple at OUT | nominal | at most 80 mVpp | 3.9 | 6.0 | 3.4 | extracted |
| Chopper ripple at OUT | 10 samples at tt | at most 80 mVpp | 39.9 worst | | | extracted |
| Chopper ripple at OUT | two draws of 30 | at most 80 mVpp | 36.7 worst | 31.9 worst | 46.2 worst | core only extracted, 8a7f824 |
| Wake-up, PD falling to OUT within 1 % | 1 mV input | at most 250 us | 116.4 | 150.3 | 87.2 | extracted |
| Wake-up, model | same stimulus | within 20 % of transistors | 116.6 | 150.7 | 87.1 | model (Icarus) |
| READY after PD falling | | at most 250 us | 225.8 | 234.2 | 217.5 | extracted |
| READY after OUT settled | | at least 0 us | 109.4 | 83.8 | 130.3 | extracted |
| OUT from VREF while held | PD falling to release | at most 10 mV | 1.59 | 5.40 | 1.31 | extracted |
| READY falling after a TM change | | at most 100 ns | 1.4 ns | 1.8 ns | 1.3 ns | interface cells, controller in d_cosim |
| AVDD current, running | 1 mV input | at most 60 uA at tt | 34.0 | 25.8 | 46.3 | extracted |
| AVDD current, power-down | divider off | at most 0.5 uA | 0.24 nA | 0.20 nA | 0.84 nA | extracted |
| Phase margin | choppers static, either phase | at least 60 deg | 89.3 | 89.3 | 89.3 | extracted |
| Bias start-up | PD falling or 10 us supply ramp | at most 25 us | 14.6 | 17.5 | 12.7 | extracted |
| Bias start-up, bias_ok rising in every part | 30 samples at ss_cold | at most 25 us | | 16.8 to 18.0 | | extracted |
| Bias start-up, bias_ok rising in every part | two draws of 30 (`make mismatch`) | at most 25 us | 14.0 to 14.8 | 16.5 to 17.8 | 12.3 to 12.8 | core only extracted, 8a7f824 |
| Headroom sensor release, AVDD rising | 30 samples (`make sensor`), least to greatest | below 1.62 V | 1.499 to 1.542 V | 1.490 to 1.533 V | 1.533 to 1.578 V | core only extracted, 8a7f824 |
| Headroom sensor trip, AVDD falling | 30 samples (`make sensor`), least to greatest | above the core's knee | 1.484 to 1.526 V | 1.473 to 1.514 V | 1.519 to 1.563 V | core only extracted, 8a7f824 |
| OUT through the wake-up | lowest, highest | 0.4 to 1.4 V | 0.895 to 0.999 | 0.894 to 1.000 | 0.894 to 0.998 | extracted |
| OUT after PD rises at -4 mV | lowest, highest | 0.4 to 1.4 V | 0.499 to 0.900 | 0.498 to 0.900 | 0.497 to 0.900 | extracted |

The AVDD current at ss_cold and ff_hot is printed by the offset bench of the same run and held to no limit, since the specification sets the supply current at typical only. The records over two draws, the start-up over both draws and the sensor's sweeps were made on the circuit of commit 8a7f824, which this run's circuit equals (`doc/mismatch.md`, `doc/sensor.md`); the sensor's rows give its own limits from the design review (DR-41), not limits of the specification. The power-down current is printed by signoff to four decimals of a microampere (0.0002, 0.0002 and 0.0009 uA), and the table gives the values that the powerdown runs printed, in nanoamperes.

## Power-up and power-down

Apply VREF only once AVDD is up: with AVDD at 0 V and VREF at 0.9 V, VREF feeds AVDD through forward-biased junctions (92 to 633 uA, DR-26 in the design review). PD may be low or high while the supplies ramp. The bias's ready signal (bias_ok) waits for a replica headroom sensor, which shows the amplifier's tightest branch (the core's top source and cascode) in its operating region: it compares the replica, starved to two thirds of its current, with one bias unit through matched devices. Over 30 mismatch samples at each corner (slow sweeps of AVDD with PD low, `make sensor`, recorded in `doc/sensor.md`, schematic with the core extracted) it releases bias_ok's timer once AVDD has risen past its release and stops and clears it when AVDD falls past its trip, whose spreads the electrical table gives. The release has a sigma of 12.6 to 13.7 mV, and its mean plus 4 sigma is 1.567 V at tt, 1.556 V at ss_cold and 1.605 V at ff_hot, so at these three corners it releases below 1.62 V with 4 sigma to spare; the least trip lies 32 to 96 mV above the AVDD at which the core's cascode branch loses 5 % of its current. At the crossing ss_cold_rc_low (ss, -20 C, resistors low) the nominal part releases at 1.596 V, about 2 sigma under 1.62 V; that case is still open (the design note on the sensor's mismatch). The timer runs only while the sensor is satisfied. So on a supply ramp with PD low the controller releases the amplifier only once the supply can carry it, and READY rises after OUT has settled: on a 1 ms ramp 117, 91 and 127 us after it, and on a 10 ms ramp 122, 98 and 108 us after it, at tt, ss_cold and ff_hot (`make ramp`, recorded in `doc/ramp.md`, nominal circuit). On slow ramps at ff_hot that margin rests on the sensor's release, since OUT still follows AVDD by about 0.9 mV from 1.59 to 1.98 V: a part whose sensor releases under about 1.527 V (1.7 sigma under the mean at ff_hot) would raise READY on a 10 ms ramp before OUT has reached its final value within 1 mV, by at most the time AVDD takes to rise the difference. The ramps have not been run over mismatch. If AVDD dips below the sensor's level while running, bias_ok falls, the controller holds the amplifier and READY falls, but not at once. With the bias as drawn, READY falls more than 2 us after AVDD starts to fall at ss_cold, and OUT has already moved before it falls, so a sample taken early in a dip can be read with READY still high (a review run of a dip to 1.2 V for 20 us with every block extracted, DR-51 in the design review). No time for READY's fall is given for the drawn part. READY rises again only after a whole wake-up. In the dip record, with the bias from its schematic, READY fell 1.3, 1.5 and 1.1 us after AVDD started to fall at tt, ss_cold and ff_hot, and rose again 91 to 136 us after OUT had settled again. The sensor sweeps, the ramps and the dip were recorded before the bias, stage 2 and the other blocks were drawn (commit 8a7f824, only the core extracted); the drawn bias runs 3.3 % lower in current, and these records are to be made again on the finished macro.

CLK must run whenever PD is low. The controller counts and chops on CLK, so if CLK stops while PD is low the choppers freeze in one phase, OUT moves by the unchopped offset (51 to 198 mV from VREF, 0.5 to 2 mV at the input, with CLK stopped at 352 us in four mismatch samples at tt, DR-44 in the design review) and READY stays high, since nothing detects the lost clock. Stop CLK only with PD high; after CLK starts again, take PD low as for a wake-up.

After PD falls the bias starts, and its ready signal rises 12.4 to 29.6 us later (the model bench's release block at ff_hot and ss_cold). The controller releases the amplifier on the second CLK edge after that. Until release, stage 2 is held at its operating point with OUT tied to VREF, so OUT never leaves its range during the wake-up and only has to settle by the signal. The chopper starts at release, and READY rises exactly 48 CLK cycles (200 us) after release. At 240 kHz READY therefore comes 217.5 to 234.2 us after PD falls, and OUT has settled 83.8 to 130.3 us before it.

| Event | Timing |
|---|---|
| PD falling to bias ready | 12.4 to 29.6 us (corner dependent) |
| bias ready to release | two CLK rising edges (4.2 to 8.3 us) |
| release to READY rising | 48 CLK cycles (200 us) |
| PD falling to OUT within 1 % | 87.2 to 150.3 us |
| PD falling to READY rising | 217.5 to 234.2 us |
| TM pin change to READY falling | within gate delays (1.3 to 1.8 ns at the three corners) |
| TM pin change to READY rising | on the 52nd CLK rising edge (212.5 to 216.7 us) |
| PD rising to OUT tied to VREF, READY low | within gate delays |

When PD rises, READY falls at once, the chopper is parked, the input mux and the divider open and OUT is tied to VREF, and AVDD then carries only leakage. 

A TM change is taken through a two-stage synchronizer. READY is gated by the raw TM pins against the mode in use, so it falls within gate delays of the change and never shows the old mode as settled. The input mux opens for two CLK cycles while the mode changes, and READY rises 52 CLK edges after the pin change (two edges of synchronizer, one to clear the count, one to load the mode, and 48 to settle).

![Wake-up, transistors and model](wake.png)

The wake-up at the three corners, from the CI run of commit 44a2164: OUT's chopper-period mean for the whole macro on transistors (every block extracted) and for the model with that corner's parameters, both for 1 mV at INP, with READY's rise marked. While stage 2 is held, OUT stays within 5.4 mV of VREF (row hold_deviation). Made by `make wake-plot` (`benches/plot_wake.py`) from that run's folder.

## Production test

Both procedures run with PD low, CLK at 240 kHz and VREF at 0.9 V, and read OUT with a voltmeter or an ADC averaged over a whole number of chopper periods. One chopper period is two CLK cycles (8.333 us at 240 kHz). A window of 12 periods (100 us) removes the 4 to 6 mVpp ripple to well under a microvolt at the input.

### Offset (TM=01)

1. Set TM = 01. The amplifier's input is tied to VREF through the input mux.
2. Wait for READY to rise. It rises on the 52nd CLK edge after the TM change, or 48 CLK cycles after release if TM was set before PD fell (230 us after PD at ss_cold).
3. Average OUT over 12 whole chopper periods (100 us, 24 CLK cycles) while READY is high: V01.
4. The input offset is Vos = (V01 - VREF) / 100. With the gain measured below, divide by that gain instead.
5. Limit: |Vos| at most 100 uV, so |V01 - VREF| at most 10 mV.

Over the 30-sample mismatch record of commit b123801 the TM=01 reading agreed with the offset in normal mode within 0.22 uV, so the test mode reads the true offset. That record was not made again for the present design.

### Gain (TM=10)

1. Set TM = 10. The divider turns on, and the input first sits at VREF.
2. The controller swaps the input every 128 CLK cycles (533.3 us): VREF in the first half, the tap VREF - VREF/900 (1.000 mV below VREF at 0.9 V) in the second, and so on. Each swap has one CLK cycle with the mux open, and READY is low for the first 48 CLK cycles of each half.
3. In a half with READY high (80 CLK cycles, 333 us), average OUT over 32 whole chopper periods (266.7 us): V_vref in a VREF half, V_tap in the next tap half.
4. The gain is G = (V_vref - V_tap) / (VREF / 900), and 20 log10(G) in dB.
5. Limit: 40 dB within 0.2 dB, so V_vref - V_tap between 97.72 and 102.33 mV at VREF = 0.9 V.

The tap ratio is set by equal units (29 in parallel over 31 in series), so the 1/900 holds over process and temperature, and its mismatch spreads the TM=10 gain by a sigma of 0.009 dB (30 samples at ss_cold with the divider drawn, on its own deck of settled operating points).

## Hard macro

groca is delivered as one GDS and one LEF, `groca.gds` and `groca.lef`, built by `make macro` from the layout scripts in `layout/`. The macro is 440.0 x 259.0 um (113 960 um2), with its origin at the lower left corner and every pin on metal at the boundary, AVDD, DVDD and VSS included.

![groca layout](groca_layout.png)

The signal runs left to right: INP and VREF enter on the left into the input mux (above) and the divider (below), then come the core, stage 2 with the bias above it, and the gain network, whose OUT leaves on the right. The controller and its interface cells sit under the core, behind a p+ guard ring tied to VSS, with the digital pins below them on the bottom edge. Rendered by `make plots` from `build/macro/groca.gds`.

| Pin | Edge | Layer | x (um) | y (um) | Width (um) |
|---|---|---|---|---|---|
| DVDD | bottom | met4 | 121.50 | 0.00 | 0.80 |
| CLK | bottom | met4 | 144.80 | 0.00 | 0.40 |
| TM1 | bottom | met4 | 146.63 | 0.00 | 0.40 |
| TM0 | bottom | met4 | 148.47 | 0.00 | 0.40 |
| READY | bottom | met4 | 151.27 | 0.00 | 0.40 |
| PD | bottom | met4 | 152.62 | 0.00 | 0.40 |
| INP | left | met3 | 0.00 | 161.40 | 0.40 |
| VREF | left | met3 | 0.00 | 185.08 | 0.40 |
| OUT | right | met3 | 440.00 | 38.41 | 0.40 |
| VSS | top | met4 | 60.00 | 259.00 | 0.80 |
| AVDD | top | met4 | 64.00 | 259.00 | 0.80 |

The coordinates are the middle of each pin's metal where it meets the edge, as `layout/floorplan.py` reads them from the GDS (the table is its output). Two rings run inside the boundary, VSS outside (2 to 4 um in) and AVDD inside it (6 to 8 um in), each 2 um wide on metal 4 up the sides and metal 3 along the top and bottom. Every analog block takes its supplies from these rings by straps on the same two layers. DVDD feeds only the controller and its two rows of interface cells, through its own strap from its pin, and never an analog block. VSS is the only net that taps the substrate, so the SoC must connect the macro's VSS to the ground of both supplies.

Keep-outs for the integrator:

- The LEF obstructs metal 1 to metal 5 over the whole macro, so no SoC wire crosses it. The SoC's own power grid must stop at the boundary and reach the supplies at their pins.
- INP and VREF are high-impedance nodes of the input (INP sees the electrode's 10 kOhm). Keep switching SoC wires and cells at least 10 um from the left edge, and route INP and VREF to the pads on their own tracks, shielded by VSS.
- The macro has no metal fill, and its metal density has not been checked (signoff runs the density rules only on cells marked as finished tiles). The SoC's fill must leave it out, since the arrays' matching was drawn without fill around them.

## Curves

![Gain over the input range, model](model_linearity.png)

The model's gain over the input range, in 0.1 mV steps from -4 to +4 mV at each corner's parameters, with the noise off. The model is linear by construction inside this range, so the record shows the gain and the output range that the parameters give, not a transistor nonlinearity. The transistor benches check the gain at +/-4 mV (rows range_high and range_low above). Made by `make model-records`, recorded in `doc/model_linearity.md`.

![Output spectrum, model](model_spectrum.png)

The model's output spectrum over 2 s at each corner's parameters, referred to the input, with the seeded noise and the chopper ripple. Its in-band noise agrees with the estimate the noise parameter was sized from within about 1 %, and the line at 120 kHz is the ripple. Made by `make model-records`, recorded in `doc/model_spectrum.md`.

![Drawn blocks](groca_blocks_layout.png)

The six analog blocks as drawn, each by its own script in `layout/`, at one scale: from left to right the input mux (35.6 x 34.7 um), the divider (83.5 x 132.5 um), the core (108.6 x 162.9 um), stage 2 (123.6 x 140.1 um), the gain network (55.8 x 201.7 um) and the bias (91.1 x 74.5 um), 65 368 um2 together before the macro's wiring, rings and controller. Every block passes DRC and LVS in the CI run of 44a2164. Rendered by `make plots`.

![groca_core layout](groca_core_layout.png)

The chopped first stage and its drivers (groca_core), drawn by `layout/groca_core.tcl`: the input pair common-centroid in ABBA over BAAB with dummies, the PMOS cascodes a 2 x 2 common-centroid pair with end dummies, the choppers mirrored, and the lower mirror cross-coupled.

## Model

`model/groca.sv` is a real-number model for SoC simulations, with the macro's ports and INP, VREF and OUT as reals. It runs the real controller (`rtl/groca_ctrl.sv`), so READY, the chopper and the test-mode sequence are exactly those of the silicon. OUT approaches VREF + G (amp_in - VREF + Vos + noise) through one pole with the chopped loop's time constant, limited by the output's slew rate and range, plus a triangle ripple in phase with the chopper and a seeded white input noise. In power-down and until release OUT is held at VREF, and at release the settling starts as the transistor loop's does.

The parameters at each corner are in `model/params/`, written by `make model-params` from the model bench's block runs (the loop's AC and large-signal response, the chopped amplifier released from its hold, and the noise estimate). Include a corner's file and pass its parameters, for example:

```systemverilog
`include "model/params/ss_cold.svh"

groca #(`GROCA_PARAMS, .NOISE_NV_RTHZ(`GROCA_NOISE_NV_RTHZ), .SEED(7)) u_groca (
    .AVDD(avdd), .DVDD(dvdd), .VSS(vss), .INP(inp), .VREF(vref),
    .CLK(clk), .PD(pd), .TM1(tm1), .TM0(tm0), .OUT(out), .READY(ready));
```

Without parameters the model is at typical. A supply below 1.62 V is taken as power-down.

The model bench runs at every corner in CI and prints the parameters it writes. From the CI run of commit 185fe89, whose files equal those in `model/params/` (written by `make model-params` on the same circuit); the model's defaults are the tt column:

| Parameter | tt | ss_cold | ff_hot | Block run |
|---|---|---|---|---|
| GAIN (V/V) | 99.95 | 99.96 | 99.88 | loop, AC at 10 Hz, choppers static |
| closed-loop bandwidth (kHz, printed only) | 9.37 | 7.26 | 12.38 | loop, AC |
| SLEW_V_PER_US | 0.208 | 0.156 | 0.285 | loop, 40 mV steps |
| OUT_MIN_V, OUT_MAX_V | 0.003, 1.796 | 0.002, 1.617 | 0.004, 1.953 | loop, 40 mV steps |
| BIAS_OK_US | 16.19 | 25.46 | 10.83 | release block, PD falling to bias_ok |
| TAU_US | 17.39 | 22.74 | 13.11 | release block, fit of the settling after release |
| RELEASE_LEAD_US | 0.27 | 0.27 | 0.42 | release block, fit |
| OFFSET_UV | -15.3 | -11.9 | -30.2 | release block, nominal circuit at 0 V input |
| RIPPLE_MVPP | 4.56 | 6.38 | 3.96 | release block, nominal circuit |
| RUN_UA | 35.1 | 26.7 | 47.8 | release block |
| POWERDOWN_NA | 0.22 | 0.19 | 0.86 | release block, before PD falls |
| NOISE_NV_RTHZ | 33.8 | 35.8 | 34.1 | noise estimate, divided by the square root of 249.5 Hz |
| wake-up, model against transistors | 105.6 / 105.7 us | 138.4 / 138.6 us | 81.4 / 81.8 us | model_wake: 0.18, 0.12, 0.44 % |

The offset and ripple parameters are those of the nominal circuit. A mismatched part has more of both (up to 46 mVpp and 43 uV over the mismatch records), and an SoC simulation that needs a worst case should set them itself.
