// groca model parameters at tt, written by benches/model.py from its block runs
`define GROCA_VDD 1.8
`define GROCA_DVDD 1.8
`define GROCA_PARAMS .GAIN(99.9522), .TAU_US(17.8826), .RELEASE_LEAD_US(-0.000713069), .SLEW_V_PER_US(0.203312), .OUT_MIN_V(0.00257696), .OUT_MAX_V(1.79604), .OFFSET_UV(-9.47848), .RIPPLE_MVPP(4.07357), .BIAS_OK_US(8.37915), .RUN_UA(32.0718)
`define GROCA_NOISE_NV_RTHZ 33.958
