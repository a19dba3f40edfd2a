* ==============================================================================
* short_length.spice    L of 0.495 um, under the 0.5 um floor
* ==============================================================================
.subckt short_length A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.495 W=0.42 nf=1 m=1
.ends
