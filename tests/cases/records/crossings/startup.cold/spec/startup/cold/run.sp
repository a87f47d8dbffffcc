* run at ss, 1.62 V, -20 C, res low, cap low
.option seed=1 reltol=1e-4
