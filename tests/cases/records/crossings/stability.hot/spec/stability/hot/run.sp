* run at ff, 1.98 V, 85 C, res high, cap high
.option seed=1 reltol=1e-4
