* ==============================================================================
* extracted.spice    A small flat netlist as Magic extracts it
* ==============================================================================
.subckt small A B VDD VSS
X0 A b1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=542.98999
X1 b1 B VSS sky130_fd_pr__res_xhigh_po_0p35 l=5.42815k
X2 B A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29
+ ps=2.29 w=2 l=8
X3 A A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X4 B A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
X5 A VSS sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X6 A B VSS VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
C0 A VSS 1.2f
C1 B VSS 0.31f
.ends
