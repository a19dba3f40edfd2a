* ==============================================================================
* mirror_units.spice    Mirror of single-finger units, a capacitor
* ==============================================================================
.subckt mirror_units IN OUT VDD VSS
XPT IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=2 nf=1 m=10
XPD OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=2 nf=1 m=1
XC OUT VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
.ends
