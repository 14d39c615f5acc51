# Shared start of the project's Magic scripts: check the variables the run set, read the GDS
# file and load the cell, or stop with an error that names the calling script.
#   cuquad_read_gds <script name> <variable names>
# The variables cuquad_gds and cuquad_cell must be among those named.

proc cuquad_read_gds {script vars} {
    foreach v $vars {
        upvar #0 $v value
        if {![info exists value]} { error "$script: variable $v is not set" }
    }
    upvar #0 cuquad_gds gds cuquad_cell cell
    if {![file isfile $gds]} { error "$script: no GDS file $gds" }
    gds read $gds
    if {[cellname list exists $cell] eq "0"} {
        error "$script: cell $cell is not in $gds"
    }
    load $cell
    select top cell
}
