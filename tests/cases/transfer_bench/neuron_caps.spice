* neuron capacitors, hand-written bench case
.subckt neuron IN KICK OUT SENSE VB VL NB PB VDD VSS
X23 mem pulse sky130_fd_pr__cap_mim_m3_1 l=7.5 w=7.5
X27 mem VSS sky130_fd_pr__cap_mim_m3_1 l=15 w=15
.ends
