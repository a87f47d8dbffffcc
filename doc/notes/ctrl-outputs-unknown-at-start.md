# Controller outputs unknown at time zero

In Icarus, with PD low and bias_ok low from time zero, every controller output was X until the first CLK edge (about 2 us). The reset request `hold` is already high when the processes start, so the `posedge hold` of the asynchronous reset is never seen, and the flops stay X until a clock edge finds `hold` high. A logic bench that counts unknown outputs would fail, and under d_cosim an X reaches the analog side as the bridge's undefined level.

Every output is now ANDed with `!hold` as well as coming from its reset flop. The outputs are then 0 from time zero, and they also fall within a gate delay of PD rising. The flops themselves still get their reset from `hold` and the release synchroniser, so the gate changes nothing after the first edge.

The reset test later found the same at the input mux's handover: with PD low and bias_ok low from time zero, the handover flops stayed X until the first edge, and sel_inp and sel_vref with them. The handover is now ANDed with `!hold`, so the reset request picks the raw pins at once.
