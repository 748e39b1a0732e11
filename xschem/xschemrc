# Stelvo's xschem configuration: the kit's xschemrc, then the project's xschem folder on the library path.
# Used by stelvo/netlists.py (xschem --rcfile xschem/xschemrc) and by hand: cd xschem && xschem --rcfile xschemrc stv_latch.sch
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set; the kit's xschemrc lives under \$PDK_ROOT/ihp-sg13g2"
  exit 1
}
# The kit's xschemrc reads env(PDK) for its model and library paths; a machine may set PDK to another kit.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
