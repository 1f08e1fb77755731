# MIM capacitors over the transistors

# A unit sits at the centre of a 3.41 um cell: its 2 um MIM, its 3.2 um Metal5 bottom plate, and
# its 1.64 um TopMetal1 pad. Bottom plates of neighbours stay 0.21 um apart, so each unit keeps its
# own net, and the top plates share one TopMetal1 sheet.
set unit(pitch) 3.41
set unit(plate) 3.20
set unit(mim) 2.00
set unit(pad) 1.64

# One generated cap_cmim cell for each size, its origin at its centre
proc capacitor_cell {w l} {
    global generated
    set key "cap $w $l"
    if {[info exists generated($key)]} {return $generated($key)}
    load generator_scratch
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim generated_capacitor w [um $w] l [um $l]
    set name [instance list celldef generated_capacitor]
    select cell generated_capacitor
    delete
    set generated($key) $name
    return $name
}

proc place_capacitor {cell x y name} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# Common-centroid assignment of the unit array's inner 9 by 9 cells. Every group but the largest
# sits in pairs mirrored through the centre, and the one odd group takes the centre. The node
# comes down through the cell (drop, 0) of the first column, between two dummies tied to vss with
# the ring, and their mirrors belong to the largest group. Groups are {label count}; returns a
# dict of {row column} -> label, with drop and dummy for those cells.
proc array_pattern {groups drop} {
    set size 9
    set middle 4
    set pattern [dict create]
    set largest [lindex [lsort -index 1 -integer -decreasing $groups] 0 0]
    set pairs_wanted [dict create]
    set odd {}
    foreach group $groups {
        lassign $group label count
        if {$label eq $largest} continue
        if {$count % 2} {
            lappend odd $label
            incr count -1
        }
        dict set pairs_wanted $label [expr {$count / 2}]
    }
    if {[llength $odd] != 1} {error "the unit array needs exactly one odd group besides the largest, found $odd"}
    dict set pattern "$middle $middle" [lindex $odd 0]
    foreach row [list [expr {$drop - 1}] $drop [expr {$drop + 1}]] {
        dict set pattern "$row 0" [expr {$row == $drop ? "drop" : "dummy"}]
        dict set pattern "[expr {$size - 1 - $row}] [expr {$size - 1}]" $largest
    }
    set largest_count [dict get [concat {*}$groups] $largest]
    if {($largest_count - 3) % 2} {error "the largest group must be odd"}
    dict set pairs_wanted $largest [expr {($largest_count - 3) / 2}]

    # Free pairs, from the centre out and around
    set pairs {}
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            if {[dict exists $pattern "$row $column"]} continue
            set mirror "[expr {$size - 1 - $row}] [expr {$size - 1 - $column}]"
            if {"$row $column" > $mirror} continue
            set dr [expr {$row - $middle}]
            set dc [expr {$column - $middle}]
            lappend pairs [list [expr {max(abs($dr), abs($dc))}] [expr {atan2($dr, $dc)}] "$row $column" $mirror]
        }
    }
    set pairs [lsort -index 0 -integer [lsort -index 1 -real $pairs]]
    set total 0
    dict for {label count} $pairs_wanted {incr total $count}
    if {$total != [llength $pairs]} {error "the unit array has [llength $pairs] free pairs for $total"}

    # Spread each group evenly along that order
    set given [dict create]
    foreach label [dict keys $pairs_wanted] {dict set given $label 0}
    set index 0
    foreach pair $pairs {
        incr index
        set best ""
        foreach label [lsort [dict keys $pairs_wanted]] {
            set wanted [dict get $pairs_wanted $label]
            if {[dict get $given $label] >= $wanted} continue
            set deficit [expr {double($wanted) * $index / $total - [dict get $given $label]}]
            if {$best eq "" || $deficit > $best_deficit} {
                set best $label
                set best_deficit $deficit
            }
        }
        dict incr given $best
        dict set pattern [lindex $pair 2] $best
        dict set pattern [lindex $pair 3] $best
    }
    return $pattern
}

# Check that every group's units have their centroid at the array's centre
proc check_centroids {pattern} {
    set sums [dict create]
    dict for {cell label} $pattern {
        lassign $cell row column
        dict lappend sums $label [list $row $column]
    }
    set report {}
    dict for {label cells} $sums {
        set row 0.0
        set column 0.0
        foreach cell $cells {
            set row [expr {$row + [lindex $cell 0]}]
            set column [expr {$column + [lindex $cell 1]}]
        }
        set n [llength $cells]
        lappend report [format "%s %d units at (%.2f, %.2f)" $label $n [expr {$row / $n}] [expr {$column / $n}]]
    }
    return $report
}

# Centre of the array's cell in grid row i and column j, 0 to 10 with the dummy ring at 0 and 10
proc unit_centre {origin i j} {
    global unit
    lassign $origin ax ay
    set half [expr {$unit(plate) / 2}]
    return [list [expr {$ax + $half + $j * $unit(pitch)}] [expr {$ay + $half + $i * $unit(pitch)}]]
}

# Draw the unit array. slots orders the bottom-plate nets of the Metal4 tracks under each row,
# labels takes a pattern label to its bottom-plate net, and trunks gives each of those nets' Metal3
# trunk x; node_x is the node's trunk and shield_x a vss trunk. Returns {net {y ...}} of the
# tracks, which each trunk must reach.
proc draw_array {origin pattern labels slots trunks node_x shield_x} {
    global unit
    set cell [capacitor_cell $unit(mim) $unit(mim)]
    set half_pad [expr {$unit(pad) / 2}]
    set half_plate [expr {$unit(plate) / 2}]
    set reach [dict create]

    # Units
    set units {}
    for {set i 0} {$i <= 10} {incr i} {
        for {set j 0} {$j <= 10} {incr j} {
            lassign [unit_centre $origin $i $j] x y
            if {$i == 0 || $i == 10 || $j == 0 || $j == 10} {
                set label ring
            } else {
                set label [dict get $pattern "[expr {$i - 1}] [expr {$j - 1}]"]
            }
            if {$label eq "drop"} {
                set drop [list $i $j $x $y]
                continue
            }
            place_capacitor $cell $x $y "xunit_${i}_$j"
            if {[dict exists $labels $label]} {dict lappend units [list $i [dict get $labels $label]] $x}
        }
    }

    # Node sheet over the inner units, cut back 1.64 um (TM1.b) around the two inner dummies. The
    # dummies and the ring are tied to vss on both plates, so that LVS drops them.
    lassign $drop i j x y
    lassign [unit_centre $origin 1 1] x1 y1
    lassign [unit_centre $origin 9 9] x2 y2
    paint_box m6 [expr {$x1 - $half_pad}] [expr {$y1 - $half_pad}] [expr {$x2 + $half_pad}] [expr {$y2 + $half_pad}]
    lassign [unit_centre $origin [expr {$i - 1}] $j] - below
    lassign [unit_centre $origin [expr {$i + 1}] $j] - above
    set clear [expr {$half_pad + $unit(pad)}]
    box values [um [expr {$x - $half_pad}]] [um [expr {$below - $clear}]] [um [expr {$x + $clear}]] [um [expr {$above + $clear}]]
    erase m6
    paint_box m6 [expr {$x - $half_pad}] [expr {$y - $half_pad}] [expr {$x + $clear + 0.2}] [expr {$y + $half_pad}]
    lassign [unit_centre $origin 0 0] x1 y1
    lassign [unit_centre $origin 10 10] x2 y2
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        paint_box m6 [expr {$a - $half_pad}] [expr {$b - $half_pad}] [expr {$c + $half_pad}] [expr {$d + $half_pad}]
        paint_box m5 [expr {$a - $half_plate}] [expr {$b - $half_plate}] [expr {$c + $half_plate}] [expr {$d + $half_plate}]
    }
    foreach dummy [list $below $above] {
        paint_box m6 $x1 [expr {$dummy - $half_pad}] $x [expr {$dummy + $half_pad}]
        paint_box m5 $x1 [expr {$dummy - $half_plate}] $x [expr {$dummy + $half_plate}]
    }
    set between [expr {$unit(pitch) / 2}]
    lassign [unit_centre $origin 0 5] x y
    paint_centre via5 [expr {$x + $between}] $y 0.62 0.62
    lassign [unit_centre $origin 10 5] x y
    paint_centre via5 [expr {$x + $between}] $y 0.62 0.62
    lassign [unit_centre $origin 5 0] x y
    paint_centre via5 $x [expr {$y + $between}] 0.62 0.62
    lassign [unit_centre $origin 5 10] x y
    paint_centre via5 $x [expr {$y + $between}] 0.62 0.62

    # Node drop: the sheet comes down on a Metal5 island in the cell between the two dummies
    lassign $drop i j x y
    paint_centre m5 $x $y 1.2 1.2
    paint_centre via5 $x $y 0.62 0.62
    paint_centre m4 $node_x $y 0.4 0.4
    paint_centre via4 $node_x $y 0.2 0.2
    via m3 $node_x $y
    dict lappend reach node $y

    # Bottom plates down to Metal4 tracks, one slot for each net under each row
    dict for {key xs} $units {
        lassign $key i net
        set slot [lsearch -exact $slots $net]
        if {$slot < 0} {error "no track slot for the bottom plate net $net"}
        lassign [unit_centre $origin $i 0] - y
        set y [expr {$y + ($slot - ([llength $slots] - 1) / 2.0) * 0.42}]
        set trunk [dict get $trunks $net]
        set all [concat $xs [list $trunk]]
        paint_box m4 [expr {[tcl::mathfunc::min {*}$all] - 0.145}] [expr {$y - 0.1}] \
            [expr {[tcl::mathfunc::max {*}$all] + 0.145}] [expr {$y + 0.1}]
        foreach x $xs {via m4 $x $y 0}
        via m3 $trunk $y
        dict lappend reach $net $y
        if {$i == [lindex $drop 0] && [tcl::mathfunc::min {*}$all] < [lindex $drop 2] + 1.0} {
            error "the track of $net under the node drop"
        }
    }

    # Shield the gaps between rows of plates, so that the node sheet sees vss there and not the
    # wiring under the array. The lines sit midway between two rows' tracks and tie to vss.
    lassign [unit_centre $origin 0 0] x1 y1
    lassign [unit_centre $origin 10 10] x2 y2
    set half_gap [expr {$unit(pitch) / 2}]
    for {set i 0} {$i < 10} {incr i} {
        lassign [unit_centre $origin $i 0] - y
        set y [expr {$y + $half_gap}]
        paint_box m4 [expr {$x1 - $half_plate}] [expr {$y - 0.1}] [expr {$x2 + $half_plate}] [expr {$y + 0.1}]
        foreach x $shield_x {via m3 $x $y}
        dict lappend reach vss $y
    }
    return $reach
}

# A bottom plate's connection down to a trunk: Via4, a Metal4 pad and Via3
proc plate_down {x y} {
    paint_centre m4 $x $y 0.4 0.4
    paint_centre via4 $x $y 0.2 0.2
    via m3 $x $y
}

# A top plate's connection down: TopVia1 onto a Metal5 island, then as a bottom plate
proc top_down {x y} {
    paint_centre m5 $x $y 0.82 0.82
    paint_centre via5 $x $y 0.62 0.62
    plate_down $x $y
}
