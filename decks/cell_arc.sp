samplecap arc of $cell, $pin to $output, $corner, tr $tr_ns ns, load $load_pf pF
* netlist sha256 $netlist_sha256

* MODELS AND CELL
.lib $models $process
.include $netlist
.temp $temp

* SUPPLIES, VPWR AND VPB FROM ONE SOURCE, VGND AND VNB AT 0
V_VPWR vpwr 0 dc $vdd
V_VGND vgnd 0 dc 0

* RELATED INPUT: HOLD, RISE, SETTLE, FALL, SETTLE
* the DC value, the high level, serves only the operating point of the high state's leakage
V_DRIVE_$pin drive_$pin_node 0 dc $vdd pulse($pulse)

* SIDE INPUTS AT THEIR LEVELS
$side_sources

* INPUTS SENSED BY 0 V SOURCES
$sense_sources

* LOAD
C_LOAD $output_node 0 $load

X1 $cell_nodes $cell

.options $options
.tran $tstep $tstop 0 $tmax
.end
