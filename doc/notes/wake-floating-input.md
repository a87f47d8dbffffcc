# Wake-up: core input floating until release

The first whole-circuit wake run at tt (wake bench, schematic) showed OUT falling from VREF to about 3 mV within 15 us of PD falling, and then taking 200 us to come back, so the wake row read far over its budget.

The controller held every mux select low until its release, two CLK edges after bias_ok. For the 15 to 20 us between PD falling and release the mux was open, so amp_in floated and was pulled to about 0.78 V through the chopper switches, while fb sat at VREF. The first stage biased up with 120 mV across its inputs, railed out1 to 1.76 V, and stage 2 pulled OUT to ground, leaving Cc charged about 2 V away from its operating point.

The controller now lets the mux follow the TM pins as soon as PD is low (TM=10 starts in VREF) and takes the registered selects over at release. PD high still opens the mux. In the same tt run OUT now starts about 0.5 V above its final value (the Cc offset from the power-down state) and settles in 170 us, with READY 44 us later.
