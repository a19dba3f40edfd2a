* ==============================================================================
* narrow_finger.spice    Fingers of 0.4 um, under the 0.42 um floor
* ==============================================================================
.subckt narrow_finger A B VDD
XM1 A B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.8 nf=2 m=1
.ends
