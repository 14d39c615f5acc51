# netgen LVS of the two wrapped netlists with the kit's setup.
#
# Run with netgen's Tcl shell:  netgen -batch source run.tcl
# where run.tcl sets these variables and then sources this file:
#   cuquad_top        the cell compared at the top: the wrapper <cell>_lvswrap
#   cuquad_layout     the layout-side wrapper netlist (it includes the extracted netlist)
#   cuquad_reference  the reference-side wrapper netlist (it includes the reference netlist)
#   cuquad_setup      the kit's netgen setup, sky130A_setup.tcl
#   cuquad_report     the report file netgen writes
#   cuquad_noflatten  a file naming the cell: netgen keeps it a subcircuit of the wrapper
#                     even when it fails to match, so the wrapper's comparison stays one of
#                     the interface only
#
# netgen's lvs command writes its progress on standard output and errors on standard error;
# standard output is flushed line by line so both keep their order in one pipe. Lines of
# this script's own: "cuquad-lvs-error <first line of the error>" when the lvs command
# raised an error, and "cuquad-lvs-end" written last.

fconfigure stdout -buffering line
foreach v {cuquad_top cuquad_layout cuquad_reference cuquad_setup cuquad_report cuquad_noflatten} {
    if {![info exists $v]} { error "netgen_lvs.tcl: variable $v is not set" }
}
if {[catch {lvs [list $cuquad_layout $cuquad_top] [list $cuquad_reference $cuquad_top] \
                $cuquad_setup $cuquad_report -noflatten=$cuquad_noflatten} msg]} {
    puts "cuquad-lvs-error [lindex [split $msg \n] 0]"
}
puts "cuquad-lvs-end"
