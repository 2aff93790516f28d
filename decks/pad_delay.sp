samplecap delays of sky130_fd_io__top_gpiov2, OUT to PAD and INP_DIS to IN, $corner, tr $tr_ns ns

* MODELS AND CELL
.lib $models $process
.include $netlist
.temp $temp

* SUPPLIES, VCCHIB TIED TO VCCD
V_VCCD vccd 0 dc $vccd
V_VDDIO vddio 0 dc $vddio

* PINS HELD IN THE OPERATING STATE
$levels

* EDGES: OUT RISE, FALL AND RISE, THEN INP_DIS RISE AND FALL WITH PAD HIGH
V_OUT out 0 dc 0 pwl($out_wave)
V_INP_DIS inp_dis 0 dc 0 pwl($inp_dis_wave)

* LOADS, PAD DRIVEN ONLY BY THE PAD'S DRIVER
C_PAD pad 0 $c_pad
* IN stands for the inputs of a few core cells, the kit Liberty's smallest load on IN
C_IN in 0 $c_in

Xpad $pad_nodes sky130_fd_io__top_gpiov2

* the operating-point settings of decks/pin_cap.sp, whose runs solve this state at every corner
.options method=gear reltol=$reltol gminsteps=100 gminfactor=1.258925
.tran 1p $tstop 0 $tmax
.end
