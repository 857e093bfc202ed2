# magic -dnull -noconsole -rcfile ... layout/magic_drc.tcl, with LAYOUT_GDS and LAYOUT_REPORT set
gds readonly true
gds read $env(LAYOUT_GDS)
load pqc_ota
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc listall why]
set report [open $env(LAYOUT_REPORT) w]
set total 0
foreach {why boxes} $errors {
    puts $report "[llength $boxes] $why"
    foreach b [lrange $boxes 0 4] { puts $report "    $b" }
    incr total [llength $boxes]
}
puts $report "total $total"
close $report
quit -noprompt
