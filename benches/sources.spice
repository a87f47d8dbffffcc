* Whole-circuit sources: supplies, VREF, CLK and the pins' source impedances

.param vdd=1.8 dvdd=1.8 fclk=240k

vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}

* VREF from the SoC, 10 ohm
vref_source vref_ideal 0 0.9
rvref vref_ideal VREF 10

* CLK with 2 ns edges through 100 ohm
vclk clk_ideal 0 pulse(0 {dvdd} 0 2n 2n {0.5/fclk - 2n} {1/fclk})
rclk clk_ideal CLK 100

* Electrode: the signal rides on VREF, through 10 kOhm
rinp inp_ideal INP 10k
rpd pd_ideal PD 100
rtm1 tm1_ideal TM1 100
rtm0 tm0_ideal TM0 100
