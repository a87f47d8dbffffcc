* groca for LVS: the routed controller behind kit interface cells, and the analog blocks
* build/macro/groca.spice puts the blocks' subcircuits ahead of this, and the kit cells come from the kit

.subckt groca AVDD DVDD VSS INP VREF CLK PD TM1 TM0 OUT READY

* input cells
Xin_clk     CLK     VSS VSS DVDD DVDD clk_b     sky130_fd_sc_hd__buf_1
Xin_pd      PD      VSS VSS DVDD DVDD pd_b      sky130_fd_sc_hd__buf_1
Xin_bias_ok bias_ok VSS VSS DVDD DVDD bias_ok_b sky130_fd_sc_hd__buf_1
Xin_tm1     TM1     VSS VSS DVDD DVDD tm1_b     sky130_fd_sc_hd__buf_1
Xin_tm0     TM0     VSS VSS DVDD DVDD tm0_b     sky130_fd_sc_hd__buf_1

* controller, in the port order that OpenROAD's write_cdl gives
* (amp_hold bias_ok chop clk div_en pd ready sel_inp sel_tap sel_vref tm[0] tm[1] VSS VDD)
xctrl amp_hold_a bias_ok_b chop_a clk_b div_en_a pd_b ready_a sel_inp_a sel_tap_a sel_vref_a tm0_b tm1_b VSS DVDD groca_ctrl

* output cells
Xout_chop     chop_a     VSS VSS DVDD DVDD chop     sky130_fd_sc_hd__buf_2
Xout_sel_inp  sel_inp_a  VSS VSS DVDD DVDD sel_inp  sky130_fd_sc_hd__buf_2
Xout_sel_vref sel_vref_a VSS VSS DVDD DVDD sel_vref sky130_fd_sc_hd__buf_2
Xout_sel_tap  sel_tap_a  VSS VSS DVDD DVDD sel_tap  sky130_fd_sc_hd__buf_2
Xout_div_en   div_en_a   VSS VSS DVDD DVDD div_en   sky130_fd_sc_hd__buf_2
Xout_amp_hold amp_hold_a VSS VSS DVDD DVDD amp_hold sky130_fd_sc_hd__buf_2
Xout_ready    ready_a    VSS VSS DVDD DVDD READY    sky130_fd_sc_hd__buf_2

* analog blocks
xinmux AVDD VSS INP VREF tap amp_in sel_inp sel_vref sel_tap groca_inmux
xdivider VREF tap div_en VSS groca_divider
xamp AVDD VSS amp_in VREF OUT chop PD amp_hold bias_ok groca_amp
.ends groca
