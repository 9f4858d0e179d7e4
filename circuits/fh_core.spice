* Amplifier core
.include fh_amp.spice
.include fh_bias.spice

.subckt fh_core vdd vss iref slow inp inn out
Xamp vdd vss inp inn out vbp fh_amp
Xbias vdd vss iref slow vbp fh_bias
.ends
