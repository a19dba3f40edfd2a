* ==============================================================================
* bad_model.spice    A thin-oxide nMOS, not one of the five models
* ==============================================================================
.subckt bad_model A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
