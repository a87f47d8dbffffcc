# 10 ms ramp out of memory

The first `make ramp` with the 10 ms ramp ran its three corners side by side beside the offset records. After about 40 minutes each 10 ms run held close to 6 GB, since ngspice kept every node of the whole macro at every time point, and the kernel's out-of-memory killer stopped the ss_cold run. The ff_hot run, near the same size, was stopped by hand so that the tt run and the offset records could finish.

The supply records now save only the vectors that `benches/measure.py` reads (`.save` in `benches/supply_record.spice`), and the two runs were made again from the start. A 30 us trial of the dip deck with the `.save` lines wrote the same columns.
