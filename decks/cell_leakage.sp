samplecap leakage of $cell, $state, $corner
* netlist sha256 $netlist_sha256

* MODELS AND CELL
.lib $models $process
.include $netlist
.temp $temp

* SUPPLIES, VPWR AND VPB FROM ONE SOURCE, VGND AND VNB AT 0
V_VPWR vpwr 0 dc $vdd
V_VGND vgnd 0 dc 0

* INPUTS AT THE STATE
$level_sources

* INPUTS SENSED BY 0 V SOURCES
$sense_sources

* the output carries no load, because a DC solution sees none
X1 $cell_nodes $cell

.options $options
.op
.end
