* the pad subcircuit with a port that the kit's cell lacks

.subckt sky130_fd_io__top_gpiov2 DM[2] VSSD ENABLE_VSWITCH_H OE_N IB_MODE_SEL ENABLE_VDDA_H VDDA PAD ENABLE_H
+ ENABLE_VDDIO VTRIP_SEL AMUXBUS_A VCCD HLD_OVR VSWITCH INP_DIS PAD_A_ESD_0_H VDDIO
+ TIE_LO_ESD PAD_A_NOESD_H IN_H VDDIO_Q DM[0] TIE_HI_ESD VSSIO_Q HLD_H_N ANALOG_EN
+ AMUXBUS_B VSSA IN VCCHIB VSSIO PAD_A_ESD_1_H DM[1] ANALOG_SEL ANALOG_POL SLOW
+ ENABLE_INP_H OUT AMUXBUS_C
X0 a_10_10# OUT VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
C0 a_10_10# VSSD 0.4f
.ends
