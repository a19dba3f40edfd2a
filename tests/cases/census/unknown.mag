magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 100 100
<< properties >>
string gencell sky130_fd_pr__res_generic_nd
string library sky130
string parameters w 1.000 l 8.000 m 1 nx 1
<< end >>
