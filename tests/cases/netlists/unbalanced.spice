* ==============================================================================
* unbalanced.spice    A parameter quote that is never closed
* ==============================================================================
.subckt unbalanced A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 ad='0.29 * W nf=1 m=1
.ends
