# Magic extraction of one cell of a GDS file with parasitic capacitance (no resistance).
#
# Run with the kit's magicrc, from a run folder of its own (extraction writes .ext files
# in the current folder):  magic -dnull -noconsole -rcfile sky130A.magicrc run.tcl
# where run.tcl sets these variables and then sources this file:
#   cuquad_gds     GDS file to read
#   cuquad_cell    top cell to extract
#   cuquad_spice   netlist file to write
#   cuquad_status  status file; its last line "end cuquad-extract <cell>" is written last
#
# ext2spice lvs sets the netlist form (devices as the kit's subcircuits, top cell wrapped in
# .subckt); cthresh 0 then keeps every coupling and grounded capacitance; rthresh 0 is set as
# the shared notes give it, with no resistance extraction run (no extresist), so no parasitic
# resistors are written. hierarchy off writes one flat .subckt for the top cell.

source [file join [file dirname [info script]] read_gds.tcl]
cuquad_read_gds extract_pex.tcl {cuquad_gds cuquad_cell cuquad_spice cuquad_status}
file delete -force $cuquad_spice $cuquad_status
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o $cuquad_spice
if {![file isfile $cuquad_spice]} { error "extract_pex.tcl: ext2spice wrote no $cuquad_spice" }

set f [open $cuquad_status w]
puts $f "cell $cuquad_cell"
puts $f "spice $cuquad_spice"
puts $f "end cuquad-extract $cuquad_cell"
close $f
quit -noprompt
