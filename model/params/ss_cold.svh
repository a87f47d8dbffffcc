// groca model parameters at ss_cold, written by benches/model.py from its block runs
`define GROCA_VDD 1.62
`define GROCA_DVDD 1.62
`define GROCA_PARAMS .GAIN(99.9633), .TAU_US(23.9209), .RELEASE_LEAD_US(-0.878324), .SLEW_V_PER_US(0.148483), .OUT_MIN_V(0.00177192), .OUT_MAX_V(1.61689), .OFFSET_UV(-8.18595), .RIPPLE_MVPP(6.3017), .BIAS_OK_US(15.8608), .RUN_UA(24.0317)
`define GROCA_NOISE_NV_RTHZ 36.4015
