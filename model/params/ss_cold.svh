// groca model parameters at ss_cold, written by benches/model.py from its block runs
`define GROCA_VDD 1.62
`define GROCA_DVDD 1.62
`define GROCA_PARAMS .GAIN(99.9632), .TAU_US(23.3715), .RELEASE_LEAD_US(0.327007), .SLEW_V_PER_US(0.152341), .OUT_MIN_V(0.00176839), .OUT_MAX_V(1.61689), .OFFSET_UV(-14.3843), .RIPPLE_MVPP(6.16042), .BIAS_OK_US(25.4912), .RUN_UA(26.2055), .POWERDOWN_NA(0.163453)
`define GROCA_NOISE_NV_RTHZ 36.2809
