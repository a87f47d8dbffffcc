# Residual offset from the PMOS cascodes

The first offset run over the 10-sample mismatch set at tt (offset bench, schematic) gave a residual input offset from -123 to +38 uV, sigma 56 uV, against the specification's 100 uV. The nominal circuit read -15 uV, so the spread came from mismatch.

The PMOS cascodes above the folding nodes are not chopped. A Vt difference between them sets the two folding nodes at different voltages, and CH2 moves each folding node between the two cascodes every half period. The top sources and the input pair see their drain voltage alternate, and the current error that this makes has the same sign in both phases, so it lands at baseband. It reaches the input as the cascode mismatch times (gds of the top source and the pair) over gm1, about 55 uV for a 3 mV cascode mismatch.

The cascodes went from W=4 L=1 to W=16 L=4, which keeps their W/L (and so vcasp's headroom) and cuts their Vt sigma by four. Samples 4, 5 and 9, the worst three, went from -85, -123 and -89 uV to -25, -35 and -29 uV, and the nominal circuit reads -6 uV.

Note that ngspice's HSPICE compatibility mode changes the mismatch draws: the same deck and seed gave -39 uV without `set ngbehavior=hsa` and -123 uV with it, so experiments must run with the sign-off tool's start-up file.
