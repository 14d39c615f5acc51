# netgen: read the two netlists of an LVS run, each on its own, and list the ports of the
# compared cell in each, in the order of its .subckt line as netgen read it.
#
# Run with netgen's Tcl shell:  netgen -batch source run.tcl
# where run.tcl sets these variables and then sources this file:
#   cuquad_cell       the cell to look for in both netlists
#   cuquad_layout     the layout (extracted) netlist, SPICE
#   cuquad_reference  the reference (schematic) netlist, read as SPICE (as an .include of it is)
#
# Output on standard output, one item a line. netgen's own messages while reading a file
# (which it writes to standard error) fall between that file's begin and end lines, as long
# as both streams go into one pipe: standard output is flushed line by line below.
#   cuquad-read-begin <side>
#   ... netgen's messages while reading the file ...
#   cuquad-read-end <side> <readnet status> <file number>
#   cuquad-cell <side> found|missing
#   cuquad-ports-begin <side>
#   <netgen's 'ports' listing: one port name a line, then "Cell <cell> contains <n> ports.">
#   cuquad-ports-end <side>
#   cuquad-read-done
# The done line is written last; output without it means the run did not finish.

fconfigure stdout -buffering line
foreach v {cuquad_cell cuquad_layout cuquad_reference} {
    if {![info exists $v]} { error "netgen_read.tcl: variable $v is not set" }
}
foreach side {layout reference} file [list $cuquad_layout $cuquad_reference] {
    puts "cuquad-read-begin $side"
    set status [catch {readnet spice $file} fnum]
    puts "cuquad-read-end $side $status $fnum"
    if {$status != 0 || $fnum < 0} { continue }
    if {[lsearch -exact [cells list $fnum] $cuquad_cell] < 0} {
        puts "cuquad-cell $side missing"
        continue
    }
    puts "cuquad-cell $side found"
    puts "cuquad-ports-begin $side"
    ports [list $cuquad_cell $fnum]
    puts "cuquad-ports-end $side"
}
puts "cuquad-read-done"
