* two figures, one in a condition
* ==============================================================================
* hand.spice    Two figures printed, one inside a condition
* ==============================================================================

v1 a 0 1
r1 a 0 1k
.control
op
let gain_db = 20 * log10(v(a))
let offset_mv = 0
if gain_db lt 1
  print gain_db offset_mv
end
let scratch = 2
.endc
.end
