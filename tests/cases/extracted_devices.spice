* parallel devices, one differing in each parameter, and two clamps either side of 17.5 um

.subckt sky130_fd_io__top_gpiov2 DM[2] VSSD ENABLE_VSWITCH_H OE_N IB_MODE_SEL ENABLE_VDDA_H VDDA PAD ENABLE_H
+ ENABLE_VDDIO VTRIP_SEL AMUXBUS_A VCCD HLD_OVR VSWITCH INP_DIS PAD_A_ESD_0_H VDDIO
+ TIE_LO_ESD PAD_A_NOESD_H IN_H VDDIO_Q DM[0] TIE_HI_ESD VSSIO_Q HLD_H_N ANALOG_EN
+ AMUXBUS_B VSSA IN VCCHIB VSSIO PAD_A_ESD_1_H DM[1] ANALOG_SEL ANALOG_POL SLOW
+ ENABLE_INP_H OUT
X0 a_10_10# OUT VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X1 a_10_10# OUT VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X2 VSSD OUT a_10_10# VSSD sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
X3 VSSD OUT a_10_10# VSSD sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X4 a_10_10# OUT VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.27 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X5 a_10_10# OUT VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.6 as=0.14 ps=1.28 w=1 l=0.15
X6 a_10_10# OUT VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.15 ps=1.28 w=1 l=0.15
X7 a_10_10# OUT VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.3 w=1 l=0.15
X8 a_10_10# OUT VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1.01 l=0.15
X9 a_10_10# OUT VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.18
X10 a_10_10# OUT VSSD VSSD sky130_fd_pr__nfet_01v8_lvt ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X11 a_10_10# OE_N VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X12 a_10_10# OUT VSSD VSSA sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X13 a_10_10# OUT VSSIO VSSD sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X14 PAD VSSIO VSSIO VSSIO sky130_fd_pr__esd_nfet_g5v0d10v5 ad=4.872 pd=35.36 as=4.872 ps=35.36 w=17.4 l=0.6
X15 PAD VSSIO VSSIO VSSIO sky130_fd_pr__esd_nfet_g5v0d10v5 ad=4.9 pd=35.56 as=4.9 ps=35.56 w=17.5 l=0.6
C0 a_10_10# VSSD 0.4f
.ends
