magic
tech sky130A
magscale 1 2
timestamp 0
<< xpolycontact >>
rect 0 -1268 138 -836
<< xpolyres >>
rect 0 -836 138 1268
<< end >>
