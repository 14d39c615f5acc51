# Magic DRC of one cell of a GDS file with the kit's drc(full) style.
#
# Run with the kit's magicrc:  magic -dnull -noconsole -rcfile sky130A.magicrc run.tcl
# where run.tcl sets these variables and then sources this file:
#   cuquad_gds     GDS file to read
#   cuquad_cell    cell to check (with its whole hierarchy)
#   cuquad_report  report file to write
#
# Report format (one item a line; cuquad/signoff/drc.py parses it and refuses anything else):
#   cuquad-magic-drc 1
#   cell <cell>
#   style drc(full)
#   scale <um per Magic internal unit>
#   rule <rule text as Magic gives it>
#   box <x0> <y0> <x1> <y1>            (um, one line per error tile, after its rule)
#   rules <number of rule lines>
#   boxes <number of box lines>
#   end cuquad-magic-drc
# The end line is written last; a report without it means the run did not finish.

source [file join [file dirname [info script]] read_gds.tcl]
cuquad_read_gds drc_magic.tcl {cuquad_gds cuquad_cell cuquad_report}
file delete -force $cuquad_report
set bbox [box values]
if {[lindex $bbox 2] <= [lindex $bbox 0] || [lindex $bbox 3] <= [lindex $bbox 1]} {
    error "drc_magic.tcl: cell $cuquad_cell is empty"
}

drc style drc(full)
set style [drc list style]
drc check
drc catchup
set why [drc listall why]
set scale [cif scale out]

set f [open $cuquad_report w]
puts $f "cuquad-magic-drc 1"
puts $f "cell $cuquad_cell"
puts $f "style $style"
puts $f "scale $scale"
set nrules 0
set nboxes 0
foreach {text boxes} $why {
    puts $f "rule $text"
    incr nrules
    foreach b $boxes {
        set um {}
        foreach c $b { lappend um [format %.4f [expr {$c * $scale}]] }
        puts $f "box [join $um { }]"
        incr nboxes
    }
}
puts $f "rules $nrules"
puts $f "boxes $nboxes"
puts $f "end cuquad-magic-drc"
close $f
quit -noprompt
