# Wake-up slower than READY at ss, -20 C

With Cc at 32 pF the wake bench at ss_cold (1.62 V, -20 C, resistor and capacitor corners high; schematic) gave a wake time of 229 us and READY at 218 us, so READY rose 12 us before OUT had settled and the ready_after_settle row failed.

The loop's crossover there was 4.4 kHz against 5.9 kHz at tt (stability bench), because the bias current follows the high resistor corner down by a quarter and the MIM corner is high. Leaving power-down, OUT starts about 0.5 V above its final value (Cc holds the 0.9 V it had with out1 clamped to VSS), and it takes 6.2 time constants to reach the 1 mV band.

Cc is now 22 pF (6 + 6 stacked MIM units in place of 9 + 9), which raises f_u by about 45 %. The chopper ripple rises in proportion, and the ripple rows keep their margin against 80 mVpp.
