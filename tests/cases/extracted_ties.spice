* nets with and without a DC path to a port

.subckt sky130_fd_io__top_gpiov2 DM[2] VSSD ENABLE_VSWITCH_H OE_N IB_MODE_SEL ENABLE_VDDA_H VDDA PAD ENABLE_H
+ ENABLE_VDDIO VTRIP_SEL AMUXBUS_A VCCD HLD_OVR VSWITCH INP_DIS PAD_A_ESD_0_H VDDIO
+ TIE_LO_ESD PAD_A_NOESD_H IN_H VDDIO_Q DM[0] TIE_HI_ESD VSSIO_Q HLD_H_N ANALOG_EN
+ AMUXBUS_B VSSA IN VCCHIB VSSIO PAD_A_ESD_1_H DM[1] ANALOG_SEL ANALOG_POL SLOW
+ ENABLE_INP_H OUT
X0 a_300_10# OUT VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X1 VCCD OUT a_300_20# VCCD sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1.12 l=0.15
X2 VCCD OUT VCCD a_300_30# sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1.12 l=0.15
X3 a_300_40# VSSA sky130_fd_pr__res_generic_po w=0.5 l=10.2
R0 a_300_50# VSSD sky130_fd_pr__res_generic_m1 w=0.124 l=20
X4 a_800_10# OUT a_800_20# VSSD sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X5 a_800_20# OUT VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X6 VSSD a_400_10# VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X7 a_600_10# OUT a_600_20# a_600_30# sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
R1 m2_700_10# m1_700_20# sky130_fd_pr__res_generic_m2 w=0.65 l=10m
C0 m1_100_10# OUT 0.2f $ **FLOATING
C1 m1_100_10# VSSD 0.1f $ **FLOATING
C2 m2_700_10# OUT 0.3f $ **FLOATING
C3 m1_700_20# a_400_10# 0.1f
C4 a_300_10# a_300_20# 0.05f
C5 a_300_30# a_300_40# 0.02f
C6 a_300_50# a_800_10# 0.01f
.ends
