* an internal net joined to PAD and to PAD_A_NOESD_H by one piece each

.subckt sky130_fd_io__top_gpiov2 DM[2] VSSD ENABLE_VSWITCH_H OE_N IB_MODE_SEL ENABLE_VDDA_H VDDA PAD ENABLE_H
+ ENABLE_VDDIO VTRIP_SEL AMUXBUS_A VCCD HLD_OVR VSWITCH INP_DIS PAD_A_ESD_0_H VDDIO
+ TIE_LO_ESD PAD_A_NOESD_H IN_H VDDIO_Q DM[0] TIE_HI_ESD VSSIO_Q HLD_H_N ANALOG_EN
+ AMUXBUS_B VSSA IN VCCHIB VSSIO PAD_A_ESD_1_H DM[1] ANALOG_SEL ANALOG_POL SLOW
+ ENABLE_INP_H OUT
R0 PAD_A_NOESD_H m2_500_40# sky130_fd_pr__res_generic_m2 w=0.65 l=10m
R1 m2_500_40# PAD sky130_fd_pr__res_generic_m2 w=0.65 l=10m
C0 m2_500_40# VSSD 0.6f $ **FLOATING
C1 PAD VSSIO 2f
.ends
