magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 100 100
<< properties >>
string gencell sky130_fd_pr__nfet_g5v0d10v5
string library sky130
string parameters w 0.420 l 4.000 m 1 nf two guard 1
<< end >>
