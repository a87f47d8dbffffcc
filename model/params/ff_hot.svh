// groca model parameters at ff_hot, written by benches/model.py from its block runs
`define GROCA_VDD 1.98
`define GROCA_DVDD 1.98
`define GROCA_PARAMS .GAIN(99.8833), .TAU_US(13.2108), .RELEASE_LEAD_US(0.240388), .SLEW_V_PER_US(0.28346), .OUT_MIN_V(0.00408811), .OUT_MAX_V(1.9677), .OFFSET_UV(-21.1626), .RIPPLE_MVPP(3.81563), .BIAS_OK_US(4.36435), .RUN_UA(44.6536)
`define GROCA_NOISE_NV_RTHZ 34.088
