set out_dir build/layout
file mkdir $out_dir

# geometry in um
set finger_gap 0.4
set track_pitch 0.7
set wire 0.3
set tap_height 0.62
set riser_pitch 0.8

proc um {value} { return "${value}um" }

proc paint_box {layer x1 y1 x2 y2} {
    if {!$::drawing} { return }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# square via with landing pads on both metals
proc via {cut lower upper x y} {
    set h [expr {$::wire / 2.0}]
    paint_box $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    paint_box $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    paint_box $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc vwire {layer x y1 y2} {
    set h [expr {$::wire / 2.0}]
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    paint_box $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hwire {layer y x1 x2} {
    set h [expr {$::wire / 2.0}]
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    paint_box $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# device cells, one per size
array set device_cell {}
array set device_geometry {}

proc device_cell {type w l} {
    global device_cell device_geometry
    set key "$type/$w/$l"
    if {[info exists device_cell($key)]} { return $device_cell($key) }
    set name [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 m 1 guard 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 1 doports 1]
    load $name
    select top cell
    set bbox [box values]
    set geometry [list bbox $bbox]
    foreach label {D S G} {
        findlabel $label
        lassign [box values] x1 y1 x2 y2
        lappend geometry $label [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    set device_cell($key) $name
    set device_geometry($name) $geometry
    load pqc_ota
    return $name
}

# internal units to um
proc iu {value} { return [expr {$value * 0.005}] }

# a row is a list of fingers {instance type w l left right gate}; left is the D side
# of the generator's cell, right the S side, which LVS treats as interchangeable
array set pins {}
array set rows {}

proc pin {row side net x y} {
    global pins
    lappend pins($row,$side) [list $net $x $y]
}

proc place_row {row x0 ygate fingers} {
    global device_geometry rows finger_gap
    set x $x0
    set ybottom 1e9
    set ytop -1e9
    foreach finger $fingers {
        lassign $finger instance type w l left right gate
        set cell [device_cell $type $w $l]
        set geometry $device_geometry($cell)
        lassign [dict get $geometry bbox] bx1 by1 bx2 by2
        lassign [dict get $geometry G] gx gy
        set ox [expr {$x - [iu $bx1]}]
        set oy [expr {$ygate - [iu $gy]}]
        if {$::drawing} {
            box [um $ox] [um $oy] [um $ox] [um $oy]
            getcell $cell child 0 0
            identify $instance
        }
        lassign [dict get $geometry D] dx dy
        lassign [dict get $geometry S] sx sy
        pin $row bottom $left [expr {$ox + [iu $dx]}] [expr {$oy + [iu $dy]}]
        pin $row bottom $right [expr {$ox + [iu $sx]}] [expr {$oy + [iu $sy]}]
        pin $row top $gate [expr {$ox + [iu $gx]}] $ygate
        set ybottom [expr {min($ybottom, $oy + [iu $by1])}]
        set ytop [expr {max($ytop, $oy + [iu $by2])}]
        set x [expr {$x + [iu $bx2] - [iu $bx1] + $finger_gap}]
    }
    set rows($row) [list x0 $x0 x1 [expr {$x - $finger_gap}] ybottom $ybottom ytop $ytop]
}

proc row_value {row key} {
    global rows
    return [dict get $rows($row) $key]
}

# tap strip along a row, tied by a first-metal riser at its left end
proc tap_strip {row kind net y} {
    global tap_height
    set x1 [expr {[row_value $row x0] - 0.9}]
    set x2 [expr {[row_value $row x1] + 0.4}]
    set h [expr {$tap_height / 2.0}]
    if {$kind eq "n"} {
        paint_box nsd $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
        paint_box nsc [expr {$x1 + 0.12}] [expr {$y - 0.08}] [expr {$x2 - 0.12}] [expr {$y + 0.08}]
    } else {
        paint_box psd $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
        paint_box psc [expr {$x1 + 0.12}] [expr {$y - 0.08}] [expr {$x2 - 0.12}] [expr {$y + 0.08}]
    }
    hwire metal1 $y $x1 $x2
    pin $row tie $net [tie_column $row] $y
}

# the tie's column joins the bottom track of its net, and the top one if there is one
proc tie_column {row} {
    return [expr {[row_value $row x0] - 0.65}]
}

proc tie_pins {row net} {
    global pins
    set x [tie_column $row]
    pin $row bottom $net $x bare
    if {[info exists pins($row,top)] && [lsearch -index 0 $pins($row,top) $net] >= 0} {
        pin $row top $net $x bare
    }
}

# risers on the third metal, in columns left of the rows
array set risers {}
set riser_count 0

proc riser {net args} {
    global risers riser_count riser_pitch
    set x [expr {-2.0 - $riser_count * $riser_pitch}]
    incr riser_count
    set risers($net) [list $x $args]
    foreach place $args {
        lassign $place row side
        pin $row $side $net $x bare
    }
}

# track assignment: nets share a track where their spans are apart
array set track_y {}

proc assign_tracks {row side} {
    global pins track_y track_pitch
    if {![info exists pins($row,$side)]} { return 0 }
    set spans [dict create]
    foreach p $pins($row,$side) {
        lassign $p net x y
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }

    # a net with a single pin on the side would leave a bare via pad, below the Metal2 area
    # of 0.144 um2 (M2.d), so its track is drawn at least 0.5 um long
    dict for {net span} $spans {
        lassign $span a b
        if {$b - $a < 0.2} {
            set middle [expr {($a + $b) / 2.0}]
            dict set spans $net [list [expr {$middle - 0.1}] [expr {$middle + 0.1}]]
        }
    }

    set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
    set ends {}
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] a b
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] > $a - 0.9} { incr k }
        if {$k == [llength $ends]} { lappend ends $b } else { lset ends $k $b }
        if {$side eq "bottom"} {
            set y [expr {[row_value $row ybottom] - 0.6 - $k * $track_pitch}]
        } else {
            set y [expr {[row_value $row ytop] + 0.6 + $k * $track_pitch}]
        }
        set track_y($row,$side,$net) $y
        set ::track_span($row,$side,$net) [list $a $b]
        hwire metal2 $y [expr {$a - 0.15}] [expr {$b + 0.15}]
    }
    return [llength $ends]
}

proc draw_pins {row side} {
    global pins track_y
    if {![info exists pins($row,$side)]} { return }
    foreach p $pins($row,$side) {
        lassign $p net x y
        if {$y eq "bare"} { continue }
        set ty $track_y($row,$side,$net)
        set sign [expr {$ty < $y ? -1 : 1}]
        vwire metal1 $x $y [expr {$ty + $sign * 0.15}]
        via via1 metal1 metal2 $x $ty
    }
}

# a tie runs down to the row's bottom track of its net and through the top one
proc draw_ties {row} {
    global pins track_y
    foreach p $pins($row,tie) {
        lassign $p net x y
        set ends [list $y]
        foreach side {bottom top} {
            if {[info exists track_y($row,$side,$net)]} {
                set ty $track_y($row,$side,$net)
                lappend ends $ty
                via via1 metal1 metal2 $x $ty
            }
        }
        vwire metal1 $x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    }
}

proc draw_risers {} {
    global risers track_y
    foreach net [array names risers] {
        lassign $risers($net) x places
        set ys {}
        foreach place $places {
            lassign $place row side
            set y $track_y($row,$side,$net)
            lappend ys $y
            via via2 metal2 metal3 $x $y
        }
        vwire metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
}

proc port_label {net layer x y index} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
    port use [expr {$net in {vdd vss} ? ($net eq "vdd" ? "power" : "ground") : "signal"}]
    port class inout
}

cellname create pqc_ota
load pqc_ota
units internal
tech unlock *

# fingers: instance type w l left right gate
proc pfinger {name w l left right gate} { return [list $name sg13_lv_pmos $w $l $left $right $gate] }
proc nfinger {name w l left right gate} { return [list $name sg13_lv_nmos $w $l $left $right $gate] }

# tails and bias mirror, common centroid, dummies at both ends
set row_tail [list \
    [pfinger MBD1_a 4 8 vdd vdd vdd] \
    [pfinger MBD1_b 4 8 vdd vdd vdd] \
    [pfinger MT1_a 4 8 s1 vdd ib] \
    [pfinger MT2_a 4 8 s2 vdd ib] \
    [pfinger MB1_a 4 8 ib vdd ib] \
    [pfinger MB2_a 4 8 ib vdd ib] \
    [pfinger MB3_a 4 8 bp vdd ib] \
    [pfinger MB4_a 4 8 vcn bp ib] \
    [pfinger MB4_b 4 8 vcn bp ib] \
    [pfinger MB3_b 4 8 bp vdd ib] \
    [pfinger MB2_b 4 8 ib vdd ib] \
    [pfinger MB1_b 4 8 ib vdd ib] \
    [pfinger MT2_b 4 8 s2 vdd ib] \
    [pfinger MT1_b 4 8 s1 vdd ib] \
    [pfinger MBD2_b 4 8 vdd vdd vdd] \
    [pfinger MBD2_a 4 8 vdd vdd vdd]]

# pmos mirror with its dummies, cascodes, pmos bias and enable switches
set row_mirror [list \
    [pfinger MPD1 2 8 vdd vdd vdd] \
    [pfinger M7 2 8 y7 vdd p] \
    [pfinger M8 2 8 y8 vdd p] \
    [pfinger MPD2 2 8 vdd vdd vdd] \
    [pfinger M7C 8 1 p y7 vcp] \
    [pfinger M8C 8 1 out y8 vcp] \
    [pfinger MP1 8 1 vcp pb vcp] \
    [pfinger MP2 1 16 pb pt vcp] \
    [pfinger MOFF1 0.5 0.5 ib vdd en] \
    [pfinger MOFF4 1 0.5 pt vdd enb]]

# input pair and linearization halves, mirrored about the centre
set half {M1 M2 M1A1 M2A1 M1 M2 M1A2 M2A2 M1 M2 M1A1 M2A1 M1 M2 M1A2 M2A2}
set order [concat $half [lreverse $half]]
array set input_nets {
    M1 {9 d1 s1 inp} M2 {9 d2 s2 inn}
    M1A1 {12 cs s1 inp} M1A2 {12 s2 cs inp}
    M2A1 {12 cs s1 inn} M2A2 {12 s2 cs inn}
}
array set count {}
set row_input [list [pfinger MID1 9 1.5 cs cs cs]]
foreach device $order {
    lassign $input_nets($device) w left right gate
    set n [incr count($device)]
    lappend row_input [pfinger ${device}_$n $w 1.5 $left $right $gate]
}
lappend row_input [pfinger MID2 9 1.5 cs cs cs]

# nmos cascodes with their bias copies at the ends
set row_cascode [list \
    [nfinger MN1 16 4 vcn nb vcn] \
    [nfinger M5C 16 4 out x5 vcn] \
    [nfinger M3C 16 4 d1 x3 vcn] \
    [nfinger M4C 16 4 d2 x4 vcn] \
    [nfinger M6C 16 4 p x6 vcn] \
    [nfinger MN3 16 4 vcp nr vcn]]

# load mirrors in halves, common centroid, dummies at both ends
set row_load [list \
    [nfinger MND1 4 16 vss vss vss] \
    [nfinger M5_a 2 16 x5 vss d1] \
    [nfinger M3_a 2 16 x3 vss d1] \
    [nfinger M4_a 2 16 x4 vss d2] \
    [nfinger M6_a 2 16 x6 vss d2] \
    [nfinger M6_b 2 16 x6 vss d2] \
    [nfinger M4_b 2 16 x4 vss d2] \
    [nfinger M3_b 2 16 x3 vss d1] \
    [nfinger M5_b 2 16 x5 vss d1] \
    [nfinger MND2 4 16 vss vss vss]]

# nmos bias tails and enable switches
set row_bias [list \
    [nfinger MN2 1 16 nb vss vcn] \
    [nfinger MN4 1 16 nr vss vcn] \
    [nfinger MOFF2 0.5 0.5 vcn vss enb] \
    [nfinger MOFF3 0.5 0.5 vcp vss enb]]

# rows, top to bottom, each placed below the last one's tracks
set row_specs {
    tail    row_tail    n vdd {top}
    mirror  row_mirror  n vdd {top bottom}
    input   row_input   n cs  {top bottom}
    cascode row_cascode p vss {top bottom}
    load    row_load    p vss {bottom}
    bias    row_bias    p vss {bottom}
}

# a first pass without drawing finds each row's height, a second one draws
proc build {ygates} {
    global row_specs pins risers riser_count track_y rows
    array unset pins
    array unset risers
    array unset track_y
    set riser_count 0
    foreach {row list kind net taps} $row_specs {
        place_row $row 0.0 [dict get $ygates $row] [set ::$list]
        tie_pins $row $net
    }

    # every net that lands on more than one group of tracks gets a riser
    set places [dict create]
    foreach {row list kind net taps} $row_specs {
        foreach side {top bottom} {
            if {![info exists pins($row,$side)]} { continue }
            foreach p $pins($row,$side) {
                set place [list $row $side]
                if {[dict exists $places [lindex $p 0]] && $place in [dict get $places [lindex $p 0]]} { continue }
                dict lappend places [lindex $p 0] $place
            }
        }
    }
    dict for {net list} $places {
        if {[llength $list] > 1} { riser $net {*}$list }
    }

    set extents {}
    foreach {row list kind net taps} $row_specs {
        set ntop [assign_tracks $row top]
        set nbottom [assign_tracks $row bottom]
        set top_edge [expr {[row_value $row ytop] + 0.6 + $ntop * $::track_pitch}]
        set bottom_edge [expr {[row_value $row ybottom] - 0.6 - $nbottom * $::track_pitch}]
        if {"top" in $taps} {
            tap_strip $row $kind $net [expr {$top_edge + 0.2}]
            set top_edge [expr {$top_edge + 0.8}]
        }
        if {"bottom" in $taps} {
            tap_strip $row $kind $net [expr {$bottom_edge - 0.2}]
            set bottom_edge [expr {$bottom_edge - 0.8}]
        }
        dict set extents $row [list $top_edge $bottom_edge]
    }
    return $extents
}

# rows stacked downwards, with room for the well spacing between different wells
set drawing 0
set ygates [dict create]
foreach {row list kind net taps} $row_specs { dict set ygates $row 0.0 }
set extents [build $ygates]
set edge 0.0
set previous ""
foreach {row list kind net taps} $row_specs {
    lassign [dict get $extents $row] top_edge bottom_edge
    set gap [expr {$previous eq "$kind$net" ? 1.0 : 2.5}]
    if {$previous eq ""} { set gap 0.0 }
    set ygate [expr {$edge - $gap - $top_edge}]
    dict set ygates $row $ygate
    set edge [expr {$ygate + $bottom_edge}]
    set previous "$kind$net"
}

set drawing 1
set extents [build $ygates]
foreach {row list kind net taps} $row_specs {
    foreach side {top bottom} { draw_pins $row $side }
    draw_ties $row
}
draw_risers

# n-wells, the two vdd rows in one
set wells {}
foreach {row list kind net taps} $row_specs {
    if {$kind ne "n"} { continue }
    lassign [dict get $extents $row] top_edge bottom_edge
    if {[dict exists $wells $net]} {
        lassign [dict get $wells $net] x1 y1 x2 y2
        dict set wells $net [list $x1 [expr {min($y1, $bottom_edge)}] \
            [expr {max($x2, [row_value $row x1] + 0.8)}] [expr {max($y2, $top_edge)}]]
    } else {
        dict set wells $net [list [expr {[row_value $row x0] - 1.3}] $bottom_edge \
            [expr {[row_value $row x1] + 0.8}] $top_edge]
    }
}
dict for {net area} $wells { paint_box nwell {*}$area }

# ports on the third metal where a net has a riser, else on its track
set index 1
foreach net {vdd vss en enb ib inp inn out} {
    if {[info exists risers($net)]} {
        lassign $risers($net) x places
        lassign [lindex $places 0] row side
        port_label $net metal3 $x $track_y($row,$side,$net) $index
    } else {
        foreach key [array names track_y *,$net] {
            lassign [split $key ,] row side
            port_label $net metal2 [lindex $track_span($key) 0] $track_y($key) $index
            break
        }
    }
    incr index
}

select top cell
gds write $out_dir/pqc_ota.gds
quit -noprompt
