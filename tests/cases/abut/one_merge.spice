* made-up extracted netlist: arrangement arr_side_R0_MY joins A's P to B's P (one net),
* arr_side_R0_R0 is clean; the top circuit is written outside any .subckt
.subckt edge P T G
X0 T P sky130_fd_pr__cap_mim_m3_1 l=3 w=3
.ends

.subckt arr_side_R0_R0 G
XA A/P A/T G edge
XB B/P B/T G edge
.ends

.subckt arr_side_R0_MY G
XA B/P A/T G edge
XB B/P B/T G edge
.ends

* Top level circuit top
Xside_R0_R0 VSUBS arr_side_R0_R0
Xside_R0_MY VSUBS arr_side_R0_MY
.end
