# magic -dnull -noconsole -rcfile ... layout/extract.tcl, with LAYOUT_GDS and LAYOUT_DIR set
cd $env(LAYOUT_DIR)
gds read [file tail $env(LAYOUT_GDS)]
load pqc_ota
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on

# devices and connectivity for LVS
extract no capacitance
extract no coupling
extract no resistance
extract all
set warnings [open pqc_ota.ext_warnings w]
for {set i 1} {$i <= [feedback count]} {incr i} {
    feedback find $i
    puts $warnings "[box values] [feedback why]"
}
close $warnings
ext2spice -o pqc_ota.lvs.spice

# capacitance only: Magic extracts no inductance, and resistance is left out
extract do capacitance
extract do coupling
extract all
ext2spice cthresh 0
ext2spice -o pqc_ota.pex.spice
quit -noprompt
