magic
tech sky130A
magscale 1 2
timestamp 0
use loop  L1
timestamp 0
transform 1 0 0 0 1 0
box 0 0 100 100
<< end >>
