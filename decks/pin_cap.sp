samplecap pin capacitance of sky130_fd_io__top_gpiov2, pin $pin, $state, $corner, tr $tr_ns ns

* MODELS AND CELL
.lib $models $process
.include $netlist
.temp $temp

* SUPPLIES, VCCHIB TIED TO VCCD
V_VCCD vccd 0 dc $vccd
V_VDDIO vddio 0 dc $vddio

* EDGE WAVEFORM: LOW-RAIL STEP, RISE, HIGH-RAIL STEP, FALL
* the DC value, mid-rail, serves only the operating point of the driver-off check
V_WAVE wave 0 dc $middle pwl($wave)

* PIN SOURCES: LEVEL PLUS SELECTED SHARE OF THE WAVEFORM, SENSED BY A 0 V SOURCE
$sources

* PAD LOAD IN THE OPERATING STATE, PAD DRIVE IN THE PAD CLASS
C_LOAD pad 0 $c_load
R_PAD pad_drive pad $r_pad

* CHARGE INTO THE SELECTED PIN, 1 fF SO THAT V(Q) READS fC
B_Q 0 q I = $selected_current
C_Q q 0 1f
R_Q q 0 1e15

Xpad $pad_nodes sky130_fd_io__top_gpiov2

* an operating point that Newton's method misses takes 100 gmin steps of a tenth of a decade, from
* 1e-2 S down to gmin, and source stepping where one fails. ngspice's default, dynamic gmin
* stepping, can creep without end (PAD held at 0 V), and source stepping alone fails where gmin
* stepping succeeds (ANALOG_EN at its high rail, 1.95 V, -40 C): the method page, section Engine
.options method=gear reltol=$reltol gminsteps=100 gminfactor=1.258925
$op
.tran 1p $tstop 0 $tmax
.end
