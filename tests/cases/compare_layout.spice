* flat layout netlist with a poly scrap and a stub at VDD more than compare_schematic.spice
.subckt sky130_fd_io__top_gpiov2 Y A VDD VSS Q P
X0 a_10_10# A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 a_10_10# A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 VDD A m1_10_12# VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
R0 m1_10_12# a_10_10# sky130_fd_pr__res_generic_m1 w=0.23 l=0.01
X3 Y a_10_10# VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 VSS a_10_10# Y VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 Y a_10_10# VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
R1 a_10_10# m1_20_20# sky130_fd_pr__res_generic_m1 w=0.26 l=0.01
X6 Y Q sky130_fd_pr__res_generic_po w=2 l=3.15
R2 P Q sky130_fd_pr__res_generic_m3 w=1.07 l=0.035
X7 Y Y sky130_fd_pr__res_generic_po w=0.34 l=0.085
R3 VDD m1_30_30# sky130_fd_pr__res_generic_m1 w=0.02 l=5m
.ends
