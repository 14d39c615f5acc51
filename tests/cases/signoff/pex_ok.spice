* written for the parser tests in the form Magic's ext2spice gives (not a tool output)
.subckt nf S D G B
X0 D G S B sky130_fd_pr__nfet_01v8_lvt ad=0.52 pd=3.04 as=0.52 ps=3.04 w=1 l=0.5
C0 S D 0.041f
C1 G D 0.015f
C2 G S 0.015f
C3 D B 0.068f
C4 S B 0.068f
C5 G B 0.295f
.ends
