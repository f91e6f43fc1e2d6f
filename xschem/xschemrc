# xschemrc for LUMTAS.
# Loads the SKY130A kit's xschemrc ($PDK_ROOT/sky130A/libs.tech/xschem/xschemrc),
# then appends this folder, so project cells are found as gates/lt_inv_1.sym and so on,
# and the repo's designs/ folder, so cells written by `lumtas schematic` are found as
# tda_g16/lt_src_1.sym and so on.
# Use: xschem --rcfile xschem/xschemrc xschem/gates/lt_inv_1.sch   (from the repo root)

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set; it must name the folder that holds sky130A"
  return
}
source $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :[file join [file dirname [file dirname [file normalize [info script]]]] designs]
