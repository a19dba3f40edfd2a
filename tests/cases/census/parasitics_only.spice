* ==============================================================================
* parasitics_only.spice    A subcircuit with capacitances and no device
* ==============================================================================
.subckt small A B VSS
C0 A VSS 1.2f
.ends
