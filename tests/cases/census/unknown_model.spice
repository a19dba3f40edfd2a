* ==============================================================================
* unknown_model.spice    A device of a model outside the kit list
* ==============================================================================
.subckt small A B VSS
X0 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=542.98999
X1 A B VSS sky130_fd_pr__res_generic_nd w=1 l=8
.ends
