// groca model parameters at ff_hot, written by benches/model.py from its block runs
`define GROCA_VDD 1.98
`define GROCA_DVDD 1.98
`define GROCA_PARAMS .GAIN(99.8778), .TAU_US(13.0034), .RELEASE_LEAD_US(0.390214), .SLEW_V_PER_US(0.287281), .OUT_MIN_V(0.00407761), .OUT_MAX_V(1.95293), .OFFSET_UV(-28.0619), .RIPPLE_MVPP(4.08068), .BIAS_OK_US(10.388), .RUN_UA(48.6329), .POWERDOWN_NA(0.771668)
`define GROCA_NOISE_NV_RTHZ 34.1323
