* neuron without a feedback capacitor, hand-written bench case
.subckt neuron IN KICK OUT SENSE VB VL NB PB VDD VSS
X27 mem VSS sky130_fd_pr__cap_mim_m3_1 l=15 w=15
.ends
