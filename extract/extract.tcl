# Magic script: C-only extraction of the flattened pad, run in a build folder that holds flat.gds.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl
if {[tech name] ne "sky130A"} {
    puts stderr "extract.tcl: technology is [tech name], expected sky130A"
    quit -noprompt
}

# LOAD THE FLAT CELL
gds readonly true
gds read flat.gds
load sky130_fd_io__top_gpiov2
select top cell
port makeall

# EXTRACT, NO RESISTANCE
extract no resistance
extract all

# NETLIST FOR SIMULATION, EVERY CAPACITOR
# scale off because the kit's model files set their own scale
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice subcircuit top on
ext2spice -o raw.spice

# NETLIST FOR NETGEN, NO PARASITICS
ext2spice lvs
ext2spice -o lvs.spice

puts "extract.tcl: done"
quit -noprompt
