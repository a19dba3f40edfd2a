* ==============================================================================
* tiles.spice    A top cell of four tile instances
* ==============================================================================
.subckt tiles P Q VSS
xt P VSS VSS tile
xl P N VSS tile
xr P Q VSS tile
xs Q N VSS tile
.ends
.subckt tile P Q VSS
XM1 P Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
.ends
.end
