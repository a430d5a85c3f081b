# Full RC extraction of one cell
set gds $::env(EXTRACT_GDS)
set cell $::env(EXTRACT_CELL)
set spice $::env(EXTRACT_SPICE)

# Load the scaled technology before any layout is read
if {[info exists ::env(EXTRACT_TECH)] && $::env(EXTRACT_TECH) ne ""} {
    tech load $::env(EXTRACT_TECH) -noprompt
}
drc off
puts "extract_rc: technology [tech filename]"

# Read and flatten the layout
gds read $gds
load $cell
flatten ${cell}_rcx
load ${cell}_rcx
cellname delete $cell
cellname rename ${cell}_rcx $cell
select top cell

# Extract devices, nets and ground capacitance
extract do local
extract no coupling
extract all
ext2sim labels on
ext2sim

# Split every net into its resistor network
# Magic's network simplification took over 20 minutes on the full switch_leg,
# so the networks are left whole (about 600,000 resistors, read in seconds).
extresist tolerance 10
extresist simplify off
extresist all

# Write the netlist with the networks
ext2spice lvs
ext2spice cthresh 0.1
ext2spice extresist on
ext2spice -o $spice
quit -noprompt
