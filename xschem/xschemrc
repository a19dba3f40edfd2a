# ==============================================================================
# xschemrc    xschem set-up on the sky130A PDK
# ==============================================================================

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Own symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
