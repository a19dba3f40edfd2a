* ==============================================================================
* resistor.spice    One xhigh_po resistor, which has no drawing
* ==============================================================================
.subckt resistor A B VSS
XR1 A B VSS sky130_fd_pr__res_xhigh_po W=0.35 L=10 mult=1 m=1
.ends
