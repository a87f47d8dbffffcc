# vcasp too high for the core's top sources

With a quarter-unit feed and a W=0.42 L=8 diode, vcasp sat at 0.53 V at tt. That left only 0.14 V across the 8-unit top sources in the bench's replica of the folding node, and the measured vbp unit there read 10 % low.

The vcasp diode is now W=0.42 with L=2 x 10 um. The top sources see 0.30 V at tt, 0.22 V at ss, -20 C, 1.62 V and 0.39 V at ff, 85 C, 1.98 V. The spread comes from the diode not tracking the cascode's Vsg, and a replica-based generator would narrow it.
