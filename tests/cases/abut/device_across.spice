* made-up extracted netlist: a transistor formed across the copies in arr_side_R0_R0 (A's
* poly over B's diffusion); no net is merged; arr_side_R0_MY is clean
.subckt edge P T G
X0 T P sky130_fd_pr__cap_mim_m3_1 l=3 w=3
.ends

.subckt arr_side_R0_R0 G
XA A/P A/T G edge
XB B/P B/T G edge
X0 A/P B/T A/T G sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
.ends

.subckt arr_side_R0_MY G
XA A/P A/T G edge
XB B/P B/T G edge
.ends

.subckt top
Xside_R0_R0 VSUBS arr_side_R0_R0
Xside_R0_MY VSUBS arr_side_R0_MY
.ends
