# bias_ok ahead of the bias with stage 2's filter on vbp

The start-up bench now loads groca_bias with the macro's own core, stage 2 and gain network, and drives amp_hold as the controller does. After PD falls, bias_ok rose 2.9 us later at tt and 1.4 us later at ff_hot, while the core's top-source, tail and stage-2 load currents reached 5 % of final only after 5.8 us and 5.0 us. The bench's ordering check failed at both corners, so it printed no start_us there. At ss_cold bias_ok came at 7.4 us against 6.6 us and the check held.

While amp_hold is high, stage 2 bypasses its 500 kOhm and puts its 5 pF filter capacitor straight on vbp. In power-down that capacitor sits at 0 V with vbp at AVDD. When PD falls the start-up device pulls vbp down to 0.26 V (final 0.62 V at tt) before vbn is up far enough to turn it off, so the units run at five to nine times their final current and the bias then recovers with a time constant of about 1.5 us. The timer integrates a vbn mirror, so the overshoot charges it early, and the fix of the earlier timer note does not hold with this load. With XC3 and XC4 taken out of a copy of the stage-2 netlist (and its replica kept on, as stage 2 now does), the currents settled 2.3 us after PD and bias_ok came at 5.0 us, as in the old replica bench.

The schematics are unchanged so far. Either the start-up must stop pulling on vbp before the stage-2 capacitor has been discharged that far, or bias_ok must wait for the recovery. Two ways of doing that are to keep the filter from being bypassed until bias_ok is high, or to hold the timer capacitor at VSS until the start-up node st has fallen. The timer would then need about three times its present charge time at ff_hot.
