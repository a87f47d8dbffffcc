# Release kick on vbp from the stage-2 replica

In the start-up bench the core's top-source and tail currents dipped when amp_hold fell, 8.3 us after bias_ok. The dip was 8.8 % of final at tt, 3.8 % at ss_cold and 10.0 % at ff_hot (the same in the PD and ramp cases), and it recovered within about 0.5 us. At tt and ff_hot this was the last time the bias was outside its 5 % band, so the bias left its band after bias_ok had risen.

At the release edge holdb rises and XM31 opens the replica branch. The replica source XM30 (4 units on vbp) leaves saturation as its drain goes to AVDD, and its channel charge, together with the holdb edge through XM31 and XM41, lifts vbp by 11 mV at tt. The same edge also opens XM40 and XM41, so the 5 pF filter capacitor, which would have absorbed most of the charge, is no longer on vbp, and the kick lands on the 2 pF or so of gates that remain. With XM31's gate tied to VSS in a copy of the stage-2 netlist (replica always on) the dip was gone, and the currents settled 5.7 us after PD.

Stage 2 now keeps the replica on after release (XM31 is gone), so XM30 never leaves saturation. In the start-up bench the top current then moves by at most 0.6 % after release at every corner. The replica's 4 units stay in the supply current, 3.9 uA at tt.
