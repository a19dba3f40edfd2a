* ==============================================================================
* ideal.spice    An ideal capacitor beside a kit device
* ==============================================================================
.subckt ideal A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
C1 A VSS 1p
.ends
