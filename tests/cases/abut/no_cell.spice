* made-up extracted netlist: the cell has no subcircuit (ext2spice leaves out a cell without
* devices), so its instances cannot be read
.subckt arr_side_R0_R0
.ends

.subckt arr_side_R0_MY
.ends

.subckt top
Xside_R0_R0 arr_side_R0_R0
Xside_R0_MY arr_side_R0_MY
.ends
