* no control block
* ==============================================================================
* no_control.spice    A deck without a control block
* ==============================================================================

v1 a 0 1
r1 a 0 1k
.op
.end
