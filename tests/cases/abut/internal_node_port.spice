* made-up extracted netlist: an internal node of the cell (m2_800_200#) became a port because
* in arr_side_R0_R0 it touches B's P; arr_side_R0_MY is clean
.subckt edge P T G m2_800_200#
X0 T P sky130_fd_pr__cap_mim_m3_1 l=3 w=3
.ends

.subckt arr_side_R0_R0 G
XA A/P A/T G B/P edge
XB B/P B/T G B/m2_800_200# edge
.ends

.subckt arr_side_R0_MY G
XA A/P A/T G A/m2_800_200# edge
XB B/P B/T G B/m2_800_200# edge
.ends

.subckt top
Xside_R0_R0 VSUBS arr_side_R0_R0
Xside_R0_MY VSUBS arr_side_R0_MY
.ends
