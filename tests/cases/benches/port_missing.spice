* branch without its PHI port
.subckt branch SWP SWN FRP FRN VCM VSS
XC0 FRP SWP sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
XC1 FRN SWN sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
.ends branch
