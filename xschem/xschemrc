# the kit's settings, then our own symbols
# Pin PDK, because the kit's rc builds its paths from env(PDK) and the shell here sets it to sky130A.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
