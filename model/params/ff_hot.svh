// groca model parameters at ff_hot, written by benches/model.py from its block runs
`define GROCA_VDD 1.98
`define GROCA_DVDD 1.98
`define GROCA_PARAMS .GAIN(99.8833), .TAU_US(13.2342), .RELEASE_LEAD_US(0.274187), .SLEW_V_PER_US(0.28346), .OUT_MIN_V(0.00408811), .OUT_MAX_V(1.9677), .OFFSET_UV(-21.109), .RIPPLE_MVPP(3.81547), .BIAS_OK_US(4.35089), .RUN_UA(44.6536), .POWERDOWN_NA(0.509561)
`define GROCA_NOISE_NV_RTHZ 34.088
