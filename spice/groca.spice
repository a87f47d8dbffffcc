* groca: the whole macro

.include groca_amp.spice
.include groca_ctrl_cosim.spice

.subckt groca AVDD DVDD VSS INP VREF CLK PD TM1 TM0 OUT READY
xctrl DVDD VSS CLK PD bias_ok TM1 TM0 chop sel_inp sel_vref sel_tap div_en amp_hold READY groca_ctrl_cosim
xinmux AVDD VSS INP VREF tap amp_in sel_inp sel_vref sel_tap groca_inmux
xdivider VREF tap div_en VSS groca_divider
xamp AVDD VSS amp_in VREF OUT chop PD amp_hold bias_ok groca_amp
.ends groca
