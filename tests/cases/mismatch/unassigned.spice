* a figure printed that no line assigns
* ==============================================================================
* unassigned.spice    A figure printed that no line assigns
* ==============================================================================

v1 a 0 1
r1 a 0 1k
.control
op
let gain_db = 20 * log10(v(a))
print gain_db offset_mv
.endc
.end
