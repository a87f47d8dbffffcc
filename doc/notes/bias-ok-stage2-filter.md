# bias_ok ahead of the bias with stage 2's filter on vbp

The start-up bench now loads groca_bias with the macro's own core, stage 2 and gain network, and drives amp_hold as the controller does. After PD falls, bias_ok rose 2.9 us later at tt and 1.4 us later at ff_hot, while the core's top-source, tail and stage-2 load currents reached 5 % of final only after 5.8 us and 5.0 us. The bench's ordering check failed at both corners, so it printed no start_us there. At ss_cold bias_ok came at 7.4 us against 6.6 us and the check held.

While amp_hold is high, stage 2 bypasses its 500 kOhm and puts its 5 pF filter capacitor straight on vbp. In power-down that capacitor sits at 0 V with vbp at AVDD. When PD falls the start-up device pulls vbp down to 0.26 V (final 0.62 V at tt) before vbn is up far enough to turn it off, so the units run at five to nine times their final current and the bias then recovers with a time constant of about 1.5 us. The timer integrates a vbn mirror, so the overshoot charges it early, and the fix of the earlier timer note does not hold with this load. With XC3 and XC4 taken out of a copy of the stage-2 netlist (and its replica kept on, as stage 2 now does), the currents settled 2.3 us after PD and bias_ok came at 5.0 us, as in the old replica bench.

Stage 2's filter now has no capacitor of its own. The load's gates (about 1.3 pF) see vbp through 4 MOhm, bypassed while holding, so at PD falling vbp carries the same load as before the filter was added. Taking the bypass away instead, with the 5 pF kept behind 500 kOhm, was tried first: the capacitor then charged through the resistor from vbp for about 10 us, the bias settled only 18.8 us after PD at tt and 28.5 us at ss_cold, and bias_ok still came first. With the capacitor gone the currents settle 2.2 to 2.8 us after PD at the three corners. The timer capacitor CT1 also went from 18 x 18 um to 22 x 22 um, because bias_ok at ff_hot came only 0.08 us after the currents had settled. It now rises 8.4 us (tt), 15.9 us (ss_cold) and 4.4 us (ff_hot) after PD falls (startup bench, core extracted).
