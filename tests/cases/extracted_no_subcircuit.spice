* elements without a subcircuit

X0 a_10_10# OUT VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
C0 a_10_10# VSSD 0.4f
