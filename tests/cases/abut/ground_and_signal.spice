* made-up extracted netlist: in arr_side_R0_MY B's signal port P lies on the ground net
* that both copies' G share; arr_side_R0_R0 is clean
.subckt edge P T G
X0 T P sky130_fd_pr__cap_mim_m3_1 l=3 w=3
.ends

.subckt arr_side_R0_R0 G
XA A/P A/T G edge
XB B/P B/T G edge
.ends

.subckt arr_side_R0_MY G
XA A/P A/T G edge
XB G B/T G edge
.ends

.subckt top
Xside_R0_R0 VSUBS arr_side_R0_R0
Xside_R0_MY VSUBS arr_side_R0_MY
.ends
