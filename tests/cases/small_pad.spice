* small stand-in for sky130_fd_io__top_gpiov2 with the kit's ports, for the engine tests

.subckt sky130_fd_io__top_gpiov2 AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL ANALOG_SEL
+ DM[2] DM[1] DM[0] ENABLE_H ENABLE_INP_H ENABLE_VDDA_H ENABLE_VDDIO ENABLE_VSWITCH_H HLD_H_N
+ HLD_OVR IB_MODE_SEL IN IN_H INP_DIS OE_N OUT PAD PAD_A_ESD_0_H
+ PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD TIE_LO_ESD VCCD VCCHIB
+ VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL

* OUT INTO ONE INVERTER
XOUT_P out_inv OUT VCCHIB VCCHIB sky130_fd_pr__pfet_01v8 w=2 l=0.5
XOUT_N out_inv OUT VSSD VSSD sky130_fd_pr__nfet_01v8 w=2 l=0.5

* OE_N INTO A SMALL INVERTER THAT DRIVES A LARGE ONE
XOE_P1 oe_inv OE_N VCCHIB VCCHIB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XOE_N1 oe_inv OE_N VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
XOE_P2 oe_buf oe_inv VCCHIB VCCHIB sky130_fd_pr__pfet_01v8 w=4 l=0.15
XOE_N2 oe_buf oe_inv VSSD VSSD sky130_fd_pr__nfet_01v8 w=2 l=0.15

* DM[0] INTO A MINIMUM INVERTER
XDM_P dm0_inv DM[0] VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XDM_N dm0_inv DM[0] VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* PAD INTO AN INPUT INVERTER ON VDDIO
XIN_P IN_H PAD VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XIN_N IN_H PAD VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

.ends sky130_fd_io__top_gpiov2
