# PORTS
# Magic writes its .ext files beside the layout, so the run moves there first.
# Ports are numbered in the schematic's order, so the subcircuit lines up with spice/dtc.sp.
cd build/layout
gds read dtc.gds
load dtc
select top cell
port makeall
set index 1
foreach name {vdd vss ref c0 c1 c2 c3 c4 c5 c6 ibias out} {
    findlabel $name
    select area label
    port index $index
    incr index
}

# CAPACITANCE-ONLY FLAT EXTRACTION
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o dtc_flat.spice
quit -noprompt
