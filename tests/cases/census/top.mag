magic
tech sky130A
magscale 1 2
timestamp 0
<< xpolycontact >>
rect 2000 -1268 2070 -836
rect 2166 -1268 2236 -836
<< xpolyres >>
rect 2000 1198 2236 1268
rect 2000 -836 2070 1198
rect 2166 -836 2236 1198
<< metal1 >>
rect 0 0 100 100
use fet  M1
timestamp 0
transform 1 0 0 0 1 0
box 0 0 100 100
use fet  M2
timestamp 0
array 0 1 200 0 0 0
transform 1 0 400 0 1 0
box 0 0 100 100
use snake  R1
timestamp 0
transform 1 0 0 0 -1 4000
box -118 -1268 118 1268
use straight  R2
timestamp 0
transform 1 0 6000 0 1 0
box 0 0 100 100
use mim  C1
timestamp 0
transform 1 0 8000 0 1 0
box 0 0 100 100
<< end >>
