// groca model parameters at ss_cold, written by benches/model.py from its block runs
`define GROCA_VDD 1.62
`define GROCA_DVDD 1.62
`define GROCA_PARAMS .GAIN(99.964), .TAU_US(22.7392), .RELEASE_LEAD_US(0.272566), .SLEW_V_PER_US(0.156455), .OUT_MIN_V(0.00181975), .OUT_MAX_V(1.61694), .OFFSET_UV(-11.919), .RIPPLE_MVPP(6.37636), .BIAS_OK_US(25.4594), .RUN_UA(26.6672), .POWERDOWN_NA(0.186524)
`define GROCA_NOISE_NV_RTHZ 35.8345
