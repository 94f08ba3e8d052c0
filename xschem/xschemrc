# PDK defaults to sky130A, as in the kit's own rc
if {![info exists env(PDK)] || $env(PDK) eq {}} {set env(PDK) sky130A}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
