* made-up extracted netlist: both arrangements are clean inside, but the top circuit joins a
* signal net of arr_side_R0_R0 (A's P, brought out as port N1) to one of arr_side_R0_MY
.subckt edge P T G
X0 T P sky130_fd_pr__cap_mim_m3_1 l=3 w=3
.ends

.subckt arr_side_R0_R0 G A/P
XA A/P A/T G edge
XB B/P B/T G edge
.ends

.subckt arr_side_R0_MY G B/T
XA A/P A/T G edge
XB B/P B/T G edge
.ends

.subckt top
Xside_R0_R0 VSUBS N1 arr_side_R0_R0
Xside_R0_MY VSUBS N1 arr_side_R0_MY
.ends
