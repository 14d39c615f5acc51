* written for the parser tests in the form Magic's ext2spice gives (not a tool output)
.subckt nf S D G
X0 D G S VSUBS sky130_fd_pr__nfet_01v8_lvt ad=0.52 pd=3.04 as=0.52 ps=3.04 w=1 l=0.5
C0 S D 0.041f
C1 G D 0.015f
C2 G S 0.015f
C3 D VSUBS 0.068f
C4 S VSUBS 0.068f
C5 G VSUBS 0.295f
.ends
