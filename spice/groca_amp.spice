* groca_amp: bias, chopped first stage, stage 2 and gain network

.subckt groca_amp AVDD VSS amp_in VREF OUT chop PD amp_hold bias_ok
xbias AVDD VSS PD vbn vbp vcasp vcasn bias_ok groca_bias
xcore AVDD VSS amp_in fb out1 chop vbn vbp vcasp vcasn groca_core
xstage2 AVDD VSS out1 OUT VREF PD amp_hold vbp groca_stage2
xfeedback OUT fb VREF VSS groca_feedback
.ends groca_amp
