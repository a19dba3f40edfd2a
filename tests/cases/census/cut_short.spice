* ==============================================================================
* cut_short.spice    A device line that names no model
* ==============================================================================
.subckt small A B VSS
X0 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=542.98999
X1 l=8
.ends
