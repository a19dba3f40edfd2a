* ==============================================================================
* two_cells.spice    Two subcircuits for picking one by name
* ==============================================================================
.subckt first A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
.ends
.subckt second P Q VDD
XM1 P Q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=2 m=1
XM2 P Q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1 nf=1 m=3
.ends
.end
