* groca tmchange: READY falling after a TM change while running

.include ../spice/groca_ctrl_cosim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8 dvdd=1.8 fclk=240k

vdvdd DVDD 0 {dvdd}
vclk clk_ideal 0 pulse(0 {dvdd} 0 2n 2n {0.5/fclk - 2n} {1/fclk})
rclk clk_ideal CLK 100
vpd pd_ideal 0 pwl(0 {dvdd} 5u {dvdd} 5.002u 0)
rpd pd_ideal PD 100

* bias_ok as the bias block gives it, 8 us after PD falls
vbias_ok bias_ok 0 pwl(0 0 13u 0 13.1u {dvdd})

* TM goes from 00 to 01 at 260 us, well after READY, and away from a CLK edge
vtm0 tm0_ideal 0 pwl(0 0 260.3u 0 260.302u {dvdd})
rtm0 tm0_ideal TM0 100
vtm1 tm1_ideal 0 0
rtm1 tm1_ideal TM1 100

xctrl DVDD 0 CLK PD bias_ok TM1 TM0 chop sel_inp sel_vref sel_tap div_en amp_hold READY groca_ctrl_cosim
cready READY 0 50f
cchop chop 0 200f

.tran 10n 280u
.control
run
let half = v(dvdd)[0] / 2
meas tran ready_rise when v(ready)=$&half rise=1
meas tran tm_change when v(tm0)=$&half rise=1
meas tran ready_fall when v(ready)=$&half fall=1 from=250u
let ready_fall_ns = (ready_fall - tm_change) * 1e9
if ready_rise < 250u
  print ready_fall_ns
else
  echo "tmchange: READY was not high before the TM change"
end
.endc
.end
