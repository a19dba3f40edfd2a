magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 100 100
<< properties >>
string gencell sky130_fd_pr__cap_mim_m3_1
string library sky130
string parameters w 28.000 l 28.000 val 1.589k class capacitor nx 1 ny 2 dummy 0
<< end >>
