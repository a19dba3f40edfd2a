* ==============================================================================
* no_ends.spice    A subcircuit cut off before its .ends
* ==============================================================================
.subckt small A B VSS
X0 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=542.98999
