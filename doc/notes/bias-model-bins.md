# Long narrow devices abort the ss run

At ss and -20 C, nfet_01v8 and pfet_01v8 at W=0.42 L=20 fall into a model bin with a negative Pclm, and ngspice stops with a fatal parameter error before the transient starts. The tt and ff runs were fine.

Every long narrow device (start-up pull-up, vcasp and vcasn diodes) is now split into two series halves of L=8 or L=10, which the ss, tt and ff runs accept.
