* extracted-style netlist of branch: ports in label order, a continuation line, lower case,
* an extra parasitic capacitor, and a closing .end
.subckt branch vss PHI frn FRP
+ SWN swp VCM
XSP swp PHI VCM vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
XSN SWN PHI VCM vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
XC0 FRP swp sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
XC1 frn SWN sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
C0 swp vss 1.2f
.ends
.end
