* ==============================================================================
* garbled.spice    A device line cut short in its parameters
* ==============================================================================
.subckt garbled A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XM2 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=
.ends
