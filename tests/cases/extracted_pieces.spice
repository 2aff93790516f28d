* metal pieces either side of 1 Ohm, two pieces between PAD and PAD_A_NOESD_H, capacitors of 0 F and within one shorted net

.subckt sky130_fd_io__top_gpiov2 DM[2] VSSD ENABLE_VSWITCH_H OE_N IB_MODE_SEL ENABLE_VDDA_H VDDA PAD ENABLE_H
+ ENABLE_VDDIO VTRIP_SEL AMUXBUS_A VCCD HLD_OVR VSWITCH INP_DIS PAD_A_ESD_0_H VDDIO
+ TIE_LO_ESD PAD_A_NOESD_H IN_H VDDIO_Q DM[0] TIE_HI_ESD VSSIO_Q HLD_H_N ANALOG_EN
+ AMUXBUS_B VSSA IN VCCHIB VSSIO PAD_A_ESD_1_H DM[1] ANALOG_SEL ANALOG_POL SLOW
+ ENABLE_INP_H OUT
X0 a_120_40# OUT a_200_40# VSSD sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
R0 a_200_40# m1_300_40# sky130_fd_pr__res_generic_m1 w=0.124 l=0.99
R1 a_120_40# m1_400_40# sky130_fd_pr__res_generic_m1 w=0.124 l=1.01
R2 PAD PAD_A_NOESD_H sky130_fd_pr__res_generic_m3 w=1.07 l=0.035
R3 PAD_A_NOESD_H PAD sky130_fd_pr__res_generic_m3 w=1.07 l=0.035
X1 VCCD m1_400_40# a_120_40# VCCD sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1.12 l=0.15
C0 a_200_40# m1_300_40# 0.5f
C1 a_120_40# VSSD 0
C2 m1_300_40# VSSD 0.25f $ **FLOATING
C3 m1_400_40# OUT 0.03f
C4 PAD_A_NOESD_H VSSD 1.2f $ **FLOATING
C5 PAD VSSIO 2f
C6 a_200_40# OUT 0.07f
C7 m1_300_40# OUT 0.04f
C8 m1_300_40# a_200_40# 0
.ends
