* two levels of subcircuits with instance parameters, for samplecap.compare
.subckt inv_p in0 out vgnd vpwr
X8 out in0 vgnd vgnd sky130_fd_pr__nfet_01v8 m=nm w=nw l=0.15 topography=normal
X7 out in0 vpwr vpwr sky130_fd_pr__pfet_01v8 m=pm w=pw l=0.15
+ topography=normal
.ends

.subckt buffer a y vss vdd
XI1 a mid vss vdd inv_p nm=1 nw=1.00 pm=2 pw=0.42
XI2 mid y vss vdd inv_p nm=drive nw=0.65
+ pm=1 pw=0.84
RS mid tap sky130_fd_pr__res_generic_m1 W=0.26 L=0.01
.ends

.SUBCKT sky130_fd_io__top_gpiov2 A Y VSS VDD P Q
Xbuf A Y VSS VDD buffer drive=2
XR1 Y Q sky130_fd_pr__res_generic_po W=2 L=3.15 m=1
RS0 P Q sky130_fd_pr__res_generic_m3 W=1.07 L=0.035
.ENDS
