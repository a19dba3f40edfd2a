* ==============================================================================
* multipliers.spice    A device whose m and mult disagree
* ==============================================================================
.subckt multipliers A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 mult=1 m=2
.ends
