# xschem set-up for emmtone: the PDK's own xschemrc, then leaf schematics are
# netlisted as subcircuits (top_is_subckt) so that the hand-written SPICE
# above them can instantiate them.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set top_is_subckt 1
