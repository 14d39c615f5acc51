# Magic extraction of one cell of a GDS file to a SPICE netlist for LVS.
#
# Run with the kit's magicrc, from a run folder of its own (extraction writes .ext files
# in the current folder):  magic -dnull -noconsole -rcfile sky130A.magicrc run.tcl
# where run.tcl sets these variables and then sources this file:
#   cuquad_gds     GDS file to read
#   cuquad_cell    top cell to extract
#   cuquad_spice   netlist file to write
#   cuquad_status  status file; its last line "end cuquad-extract <cell>" is written last
#
# ext2spice lvs: hierarchical netlist, no parasitics, the form netgen's kit setup expects.
# The .subckt port order follows the order of the port labels in the layout.

source [file join [file dirname [info script]] read_gds.tcl]
cuquad_read_gds extract_lvs.tcl {cuquad_gds cuquad_cell cuquad_spice cuquad_status}
file delete -force $cuquad_spice $cuquad_status
extract all
ext2spice lvs
ext2spice -o $cuquad_spice
if {![file isfile $cuquad_spice]} { error "extract_lvs.tcl: ext2spice wrote no $cuquad_spice" }

set f [open $cuquad_status w]
puts $f "cell $cuquad_cell"
puts $f "spice $cuquad_spice"
puts $f "end cuquad-extract $cuquad_cell"
close $f
quit -noprompt
