* made-up extracted netlist: arr_side_R0_MY is not in the netlist
.subckt edge P T G
X0 T P sky130_fd_pr__cap_mim_m3_1 l=3 w=3
.ends

.subckt arr_side_R0_R0 G
XA A/P A/T G edge
XB B/P B/T G edge
.ends

.subckt top
Xside_R0_R0 VSUBS arr_side_R0_R0
.ends
