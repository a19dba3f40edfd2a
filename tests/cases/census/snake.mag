magic
tech sky130A
magscale 1 2
timestamp 0
<< xpolycontact >>
rect -118 -1268 -48 -836
rect 48 -1268 118 -836
<< xpolyres >>
rect -118 1198 118 1268
rect -118 -836 -48 1198
rect 48 -836 118 1198
<< properties >>
string gencell sky130_fd_pr__res_xhigh_po_0p35
string library sky130
string parameters w 0.350 l 10.000 m 1 nx 2 snake 1 guard 0 compatible {sky130_fd_pr__res_xhigh_po_0p35 sky130_fd_pr__res_xhigh_po_0p69}
<< end >>
