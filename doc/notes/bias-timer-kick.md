# bias_ok fired during the start-up kick

The first bias_ok timer charged its capacitor from a PMOS mirror of vbp. The start-up device pulls vbp close to VSS for a few hundred nanoseconds, so the mirror ran far above its final current and bias_ok rose 0.26 us after PD fell, while the bias was still about 35 % high.

The timer is now fed from a small vbn mirror (W=0.42 L=8) through a PMOS mirror. vbn only overshoots by about 40 % during the kick. bias_ok now rises after the current has settled at every corner (5.2 us after PD at tt, against 2.0 us for the current).
