* gpio netlist with the 5.4 um clamp once, lower-case keywords and a continuation

.subckt sky130_fd_io__signal_5_sym_hv_local_5term gate in nbody nwellring vgnd net16
xi1 in gate vgnd nbody
+ sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1
* ri9 net18 nbody short
ri9 net18 nbody sky130_fd_pr__res_generic_m1 w=0.02 l=0.005
.ends

.SUBCKT sky130_fd_io__gpio_pddrvr PAD NGIN NS
Xndrv PAD NGIN NS NS sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=40.31 l=0.55
.ENDS

.SUBCKT sky130_fd_io__top_gpiov2 PAD VGND
X1 VGND PAD PAD PAD VGND net1 sky130_fd_io__signal_5_sym_hv_local_5term
X2 PAD VGND VGND sky130_fd_io__gpio_pddrvr
.ENDS sky130_fd_io__top_gpiov2
