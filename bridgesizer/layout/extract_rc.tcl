# Full RC extraction of one cell
set gds $::env(EXTRACT_GDS)
set cell $::env(EXTRACT_CELL)
set spice $::env(EXTRACT_SPICE)

# Print the CPU time after each stage
# This Magic's Tcl has no clock command, so the process's own counters are read
# from /proc (in ticks of 1/100 s). A stage without its line only goes unreported.
proc stage {name} {
    if {[catch {open /proc/[pid]/stat} file]} {
        return
    }
    set text [read $file]
    close $file
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end]]
    puts "extract_rc: $name done at [expr {([lindex $fields 11] + [lindex $fields 12]) / 100.0}] s"
}

# Load the scaled technology before any layout is read
if {[info exists ::env(EXTRACT_TECH)] && $::env(EXTRACT_TECH) ne ""} {
    tech load $::env(EXTRACT_TECH) -noprompt
}
drc off
puts "extract_rc: technology [tech filename]"
stage start

# Read and flatten the layout
gds read $gds
stage gds_read
load $cell
flatten ${cell}_rcx
load ${cell}_rcx
cellname delete $cell
cellname rename ${cell}_rcx $cell
select top cell
stage flatten

# Extract devices, nets and ground capacitance
extract do local
extract no coupling
extract all
ext2sim labels on
ext2sim
stage extract

# Split every net into its resistor network
# Magic's own simplification spent 14.6 CPU minutes on switch_leg at tolerance 1000
# and left the same 622,312 resistors, and the tolerance acts only through it. The
# networks are therefore left whole and reduced exactly at DC by bridgesizer.network.
extresist tolerance 10
extresist simplify off
extresist all
stage extresist

# Write the netlist with the networks
ext2spice lvs
ext2spice cthresh 0.1
ext2spice extresist on
ext2spice -o $spice
stage ext2spice
quit -noprompt
