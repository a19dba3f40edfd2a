* control block without its end
* ==============================================================================
* unclosed.spice    A control block without its end
* ==============================================================================

v1 a 0 1
r1 a 0 1k
.control
op
let gain_db = 20 * log10(v(a))
print gain_db
.end
