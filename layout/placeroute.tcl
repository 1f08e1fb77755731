# Rows, channels and trunks

# Pitches, from the SG13G2 layout rules
set rule(stub) 0.16          ;# Metal1 stub width
set rule(track) 0.20         ;# Metal2 track width
set rule(level) 0.42         ;# track pitch within a channel
set rule(trunk) 0.20         ;# Metal3 trunk width
set rule(trunk_pitch) 0.46   ;# Metal3 centre to centre
set rule(end) 0.145          ;# metal beyond a via centre at a line end (half via plus endcap)
set rule(track_gap) 0.42     ;# end to end of two tracks on one level
set rule(row_margin) 0.35    ;# row edge to the nearest level
set rule(channel_margin) 0.30
set rule(same_gap) 0.42      ;# diffusion to diffusion within one well class
set rule(well_gap) 1.00      ;# NMOS diffusion to PMOS diffusion
set rule(wells_gap) 2.60     ;# PMOS diffusions in wells of different nets (NW.b1)
set rule(cell_gap) 0.70      ;# frame to frame next to a subcell
set rule(well_apart) 1.80    ;# NWell to NWell of another net, frame to frame (NW.b1)
set rule(well_margin) 0.31   ;# NWell beyond P+ and N+ diffusion (NW.c)
set rule(tap_every) 12.0     ;# substrate taps at least this often along a row (LU.b)
set rule(sensitive_gap) 1.50 ;# trunk of a sensitive net to a switching or signal net's

# Geometry

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format %.3f [snap $value]]
}

proc paint_box {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc paint_centre {layer x y width height} {
    paint_box $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# A via is painted over its full 0.2 um square, and Magic cuts one 0.19 um hole in it. Pads give
# the endcap enclosure along the line that leaves the via (V1.c1, M2.c1 and the like).
proc via {lower x y {vertical_lower 1}} {
    set upper [dict get {m1 m2 m2 m3 m3 m4 m4 m5} $lower]
    set cut [dict get {m1 via1 m2 via2 m3 via3 m4 via4} $lower]
    if {$lower eq "m1"} {
        paint_centre m1 $x $y 0.21 0.29
    } elseif {$vertical_lower} {
        paint_centre $lower $x $y 0.20 0.30
    } else {
        paint_centre $lower $x $y 0.30 0.20
    }
    if {$vertical_lower} {
        paint_centre $upper $x $y 0.30 0.20
    } else {
        paint_centre $upper $x $y 0.20 0.30
    }
    paint_centre $cut $x $y 0.20 0.20
}

# Draw a label on metal that this cell paints itself
proc port_label {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

# Read a .mag file: rectangles by layer and labels, in um
proc read_mag {path} {
    set scale 0.01
    set layer ""
    set rects [dict create]
    set labels [dict create]
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        } elseif {[regexp {^rlabel \S+ (?:s )?(\S+) (\S+) \S+ \S+ \S+ (\S+)} $line -> x y name]} {
            dict set labels $name [list [expr {$x * $scale}] [expr {$y * $scale}]]
        }
    }
    close $handle
    return [dict create rects $rects labels $labels]
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Devices from the kit's generators

# One generated cell for each distinct size, with its terminals, its frame (all of its shapes)
# and its core (its diffusion), in the cell's own um.
proc device_cell {kind w l ng} {
    global generated
    set key "$kind $w $l $ng"
    if {[info exists generated($key)]} {return $generated($key)}
    set finger [expr {$w / $ng}]
    load generator_scratch
    box values 0 0 0 0
    # Only bottom gate contacts, and no vias, so that every stub leaves its terminal freely
    magic::gencell sg13g2::sg13_lv_$kind generated_device w [um $finger] l [um $l] nf $ng \
        viagate 0 viasrc 0 viadrn 0 topc 0 botc 1
    set name [instance list celldef generated_device]
    select cell generated_device
    delete
    writeall force $name
    set mag [read_mag $name.mag]
    set all {}
    set diffusion {}
    dict for {layer rects} [dict get $mag rects] {
        if {$layer eq "checkpaint"} continue
        lappend all {*}$rects
        if {$layer in {ndiff pdiff ndiffc pdiffc nmos pmos}} {lappend diffusion {*}$rects}
    }
    # Sources and drains alternate from the left. The generator labels all but the last diffusion
    # of a multi-finger device, which it leaves unjoined, so every contact column gets its stub.
    set terminals {}
    set columns {}
    foreach layer {ndiffc pdiffc} {
        if {![dict exists $mag rects $layer]} continue
        foreach rect [dict get $mag rects $layer] {
            lassign $rect a b c d
            lappend columns [list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]]
        }
    }
    set index 0
    foreach column [lsort -real -index 0 $columns] {
        lassign $column x y
        lappend terminals [list [expr {$index % 2 ? "S" : "D"}] $x $y up m1]
        incr index
    }
    if {$index != $ng + 1} {error "$kind w $w l $l ng $ng: found $index diffusion contacts"}
    dict for {label place} [dict get $mag labels] {
        lassign $place x y
        if {[regexp {^G\d*$} $label]} {lappend terminals [list G $x $y down m1]}
    }
    set generated($key) [dict create name $name frame [bounds $all] core [bounds $diffusion] \
        terminals $terminals]
    return $generated($key)
}

# A resistor drawn as strips of equal length from the kit's generator, lying along x and stacked
# in y, joined end to end by Metal1. The first end leaves the top strip upwards and the last end
# the bottom strip downwards, so that neither stub crosses a joint.
proc resistor_cell {path strips} {
    global resistor generated
    set key "resistor $path $strips"
    if {[info exists generated($key)]} {return $generated($key)}
    set record $resistor($path)
    set w [dict get $record w]
    set length [expr {[dict get $record l] / $strips}]
    load generator_scratch
    box values 0 0 0 0
    # No bar contacts (CntB.h1) and no vias, so that the ends stay on Metal1
    magic::gencell sg13g2::rppd generated_resistor w [um $w] l [um $length] \
        guard 0 bar 0 vias 0 doports 0
    set segment [instance list celldef generated_resistor]
    select cell generated_resistor
    delete
    writeall force $segment
    set mag [read_mag $segment.mag]
    lassign [bounds [dict get $mag rects polycont]] - - - reach
    set reach [expr {$reach - 0.08}]
    lassign [bounds [dict get $mag rects poly]] - - - poly_end

    # Strips, turned to lie along x, at the generator's own spacing, the first on top
    set name resistor_[string map {. _} $path]
    set pitch [expr {$w + 0.48}]
    set top [expr {($strips - 1) * $pitch}]
    load $name
    for {set i 0} {$i < $strips} {incr i} {
        getcell $segment 90 child 0 0 parent 0 [um [expr {$top - $i * $pitch}]]
    }

    # Pads on every end and the joints between strips, alternately right and left
    for {set i 0} {$i < $strips} {incr i} {
        set y [expr {$top - $i * $pitch}]
        foreach x [list -$reach $reach] {paint_centre m1 $x $y 0.26 0.46}
        if {$i < $strips - 1} {
            set x [expr {$i % 2 ? -$reach : $reach}]
            paint_box m1 [expr {$x - 0.13}] [expr {$y - $pitch - 0.23}] [expr {$x + 0.13}] [expr {$y + 0.23}]
        }
    }
    set last [expr {$strips % 2 ? $reach : -$reach}]
    set terminals [list \
        [list [dict get $record nets a] -$reach $top up m1] \
        [list [dict get $record nets b] $last 0 down m1]]
    save $name

    # SalBlock, EXTBlock and pSD reach 0.18 um beyond the poly
    set margin 0.18
    set frame [list [expr {-$poly_end - $margin}] [expr {-$w / 2 - $margin}] \
        [expr {$poly_end + $margin}] [expr {$top + $w / 2 + $margin}]]
    set generated($key) [dict create name $name frame $frame terminals $terminals]
    puts [format "  resistor %s: %d strips of %.2f um, %.2f um by %.2f um" $path $strips $length \
        [expr {[lindex $frame 2] - [lindex $frame 0]}] [expr {[lindex $frame 3] - [lindex $frame 1]}]]
    return $generated($key)
}

# A single-finger transistor turned by 90 degrees, for a finger too wide for its row. Magic's turn
# takes (x, y) to (y, -x), so the drain lies along the top, the source along the bottom and the gate
# contact at the left end. A Metal1 jog brings the gate out beyond the diffusion, so that its stub
# clears the source, and the jog counts as diffusion in the spacing to the left neighbour.
proc lying_cell {kind w l} {
    global generated
    set key "lying $kind $w $l"
    if {[info exists generated($key)]} {return $generated($key)}
    set upright [device_cell $kind $w $l 1]
    set name [dict get $upright name]_lying
    load $name
    getcell [dict get $upright name] 90 child 0 0 parent 0 0
    set terminals {}
    set gate_x 0
    foreach terminal [dict get $upright terminals] {
        lassign $terminal role x y
        switch $role {
            D {lappend terminals [list D $y [expr {-$x}] up m1]}
            S {lappend terminals [list S $y [expr {-$x}] down m1]}
            G {
                set gate_x [expr {$y - 0.55}]
                paint_box m1 [expr {$gate_x - 0.13}] [expr {-$x - 0.13}] [expr {$y + 0.08}] [expr {-$x + 0.13}]
                lappend terminals [list G $gate_x [expr {-$x}] down m1]
            }
        }
    }
    save $name
    lassign [dict get $upright frame] fx1 fy1 fx2 fy2
    lassign [dict get $upright core] cx1 cy1 cx2 cy2
    set frame [list [expr {min($fy1, $gate_x - 0.23)}] [expr {-$fx2}] $fy2 [expr {-$fx1}]]
    set core [list [expr {min($cy1, $gate_x - 0.13)}] [expr {-$cx2}] $cy2 [expr {-$cx1}]]
    set generated($key) [dict create name $name frame $frame core $core terminals $terminals]
    return $generated($key)
}

proc tap_item {kind net} {
    # A 0.16 um by 0.52 um contact strip, two contacts high. The frame takes in the implant or NWell.
    set core {-0.15 0 0.15 0.66}
    set frame [expr {$kind eq "ptap" ? {-0.18 0 0.18 0.66} : {-0.46 0 0.46 0.66}}]
    set class [expr {$kind eq "ptap" ? "n" : "p:$net"}]
    return [dict create kind $kind class $class net $net frame $frame core $core \
        terminals [list [list $net 0 0.33 up m1]]]
}

proc draw_tap {kind x y} {
    set contact [dict get {ptap psc ntap nsc} $kind]
    set diffusion [dict get {ptap psd ntap nsd} $kind]
    paint_box $diffusion [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.66}]
    paint_box m1 [expr {$x - 0.08}] [expr {$y + 0.02}] [expr {$x + 0.08}] [expr {$y + 0.64}]
    paint_box $contact [expr {$x - 0.08}] [expr {$y + 0.07}] [expr {$x + 0.08}] [expr {$y + 0.59}]
}

# Blocks

# A block is a list of rows, bottom first, of items:
#   {device PATH}        a transistor or resistor of the schematic, drawn by the kit's generator,
#                        lying if PATH is in the list lying, and a resistor in its number of strips
#   {cell NAME NETMAP}   a subcell built before, NETMAP taking its nets to this block's
#   {at X}               start the next item at X or further right
#   {tap}                tie the well or substrate of the next item here
# Nets of the block come from the schematic's devices (global arrays device and resistor).

proc item_of {spec} {
    global device resistor cells lying strips
    switch [lindex $spec 0] {
        device {
            set path [lindex $spec 1]
            if {[info exists resistor($path)]} {
                set record [resistor_cell $path [dict get $strips $path]]
                return [dict create kind cell cell [dict get $record name] class cell \
                    frame [dict get $record frame] core [dict get $record frame] \
                    terminals [dict get $record terminals] obstacles {}]
            }
            if {![info exists device($path)]} {error "the placement names $path, which the schematic lacks"}
            set record $device($path)
            set kind [dict get $record kind]
            if {$path in $lying} {
                if {[dict get $record ng] != 1} {error "$path: only a single finger is drawn lying"}
                set generated [lying_cell $kind [dict get $record w] [dict get $record l]]
            } else {
                set generated [device_cell $kind [dict get $record w] [dict get $record l] [dict get $record ng]]
            }
            set nets [dict get $record nets]
            set terminals {}
            foreach terminal [dict get $generated terminals] {
                lassign $terminal role x y direction layer
                set net [dict get $nets [string tolower $role]]
                lappend terminals [list $net $x $y $direction $layer]
            }
            set body [dict get $nets b]
            if {$kind eq "nmos"} {
                set class n
            } else {
                set class "p:$body"
            }
            return [dict create kind device path $path cell [dict get $generated name] class $class \
                frame [dict get $generated frame] core [dict get $generated core] terminals $terminals \
                body $body]
        }
        cell {
            lassign $spec - name netmap
            set record $cells($name)
            set terminals {}
            foreach terminal [dict get $record terminals] {
                lassign $terminal net x y direction layer
                if {![dict exists $netmap $net]} {error "subcell $name: no net of this block for its $net"}
                lappend terminals [list [dict get $netmap $net] $x $y $direction $layer]
            }
            set obstacles {}
            foreach x [dict get $record trunks] {lappend obstacles $x}
            return [dict create kind cell cell $name class cell frame [dict get $record frame] \
                core [dict get $record frame] terminals $terminals obstacles $obstacles \
                edges [dict get $record edges]]
        }
        default {error "unknown placement item $spec"}
    }
}

# Frames include the NWell, so next to a subcell the gap is counted from frame to frame, and wider
# where the two sides hold wells of different nets (NW.b1).
proc gap_between {left right} {
    global rule
    set a [dict get $left class]
    set b [dict get $right class]
    if {$a eq "cell" || $b eq "cell"} {
        set facing_left [expr {[dict exists $left edges] ? [lindex [dict get $left edges] 1] : [list $a]}]
        set facing_right [expr {[dict exists $right edges] ? [lindex [dict get $right edges] 0] : [list $b]}]
        set gap $rule(cell_gap)
        foreach x $facing_left {
            foreach y $facing_right {
                if {[string match p:* $x] && [string match p:* $y] && $x ne $y} {set gap $rule(well_apart)}
            }
        }
        return [list frame $gap]
    } elseif {$a eq $b} {
        return [list core $rule(same_gap)]
    } elseif {$a eq "n" || $b eq "n"} {
        return [list core $rule(well_gap)]
    }
    return [list core $rule(wells_gap)]
}

# Place the items of one row from x = 0, adding well and substrate taps, and give each its x. A well
# run is tied at its start, unless the row names a {tap} inside the run, which then ties it there.
proc place_row {specs} {
    global rule
    set entries {}
    foreach spec $specs {
        if {[lindex $spec 0] in {at tap}} {
            lappend entries $spec
        } else {
            lappend entries [item_of $spec]
        }
    }
    set items {}
    set previous ""
    set last_ptap -1e9
    set floor 0
    set tap_here 0
    for {set index 0} {$index < [llength $entries]} {incr index} {
        set entry [lindex $entries $index]
        if {[lindex $entry 0] eq "at"} {
            set floor [lindex $entry 1]
            continue
        }
        if {[lindex $entry 0] eq "tap"} {
            set tap_here 1
            continue
        }
        set item $entry
        set class [dict get $item class]
        set wanted {}
        # Tie each well run once, and the substrate often enough
        if {[string match p:* $class]} {
            set starts [expr {$previous eq "" || [dict get $previous class] ne $class}]
            set later 0
            if {$starts && !$tap_here} {
                foreach next [lrange $entries [expr {$index + 1}] end] {
                    if {[lindex $next 0] eq "tap"} {set later 1; break}
                    if {[lindex $next 0] eq "at"} continue
                    if {[dict get $next class] ne $class} break
                }
            }
            if {$tap_here || ($starts && !$later)} {
                lappend wanted [tap_item ntap [string range $class 2 end]]
            }
        }
        if {$class eq "n" && ($tap_here || $previous eq "" || [dict get $previous class] ne "n")} {
            set here [expr {$previous eq "" ? 0 : [dict get $previous right]}]
            if {$tap_here || $here - $last_ptap > $rule(tap_every)} {lappend wanted [tap_item ptap vss]}
        }
        set tap_here 0
        lappend wanted $item
        foreach one $wanted {
            lassign [dict get $one frame] fx1 - fx2 -
            lassign [dict get $one core] cx1 - cx2 -
            if {$previous eq ""} {
                set left 0
            } else {
                lassign [gap_between $previous $one] measure gap
                if {$measure eq "frame"} {
                    set left [expr {[dict get $previous right] + $gap}]
                } else {
                    set left [expr {[dict get $previous core_right] + $gap - ($cx1 - $fx1)}]
                }
            }
            set left [snap [expr {max($left, $floor)}]]
            dict set one x [snap [expr {$left - $fx1}]]
            dict set one right [expr {$left + $fx2 - $fx1}]
            dict set one core_right [expr {[dict get $one x] + $cx2}]
            if {[dict get $one kind] eq "ptap"} {set last_ptap [dict get $one x]}
            lappend items $one
            set previous $one
        }
    }
    return $items
}

# Route a block and draw it into its own cell. Each row of devices has a channel below it for the
# gates and one above it for sources, drains, taps and subcell terminals. A terminal rises or falls
# on Metal1 (Metal3 from a subcell) to its net's Metal2 track in that channel, and a net that spans
# channels joins them with a vertical Metal3 trunk. Metal4 and up are left to the capacitors.
# Options:
#   exports   nets that leave the block at its top edge on Metal3
#   full      {net {{x1 x2 ?preferred? ?bottom?} ...}} trunks up to the top, each somewhere in x1
#             to x2, for nets that the capacitors above reach; bottom reserves them from the very
#             bottom, for capacitors below the net's lowest channel
#   classes   {pattern class}: sensitive nets keep switching and signal nets off the next level
#             and away from their trunks, and switching trunks do not cross sensitive tracks
# Returns the block's record: frame, terminals at its top edge, the x of its Metal3 lines, the
# trunks drawn, and the tracks.
proc route_block {name rows options} {
    global rule
    set exports [expr {[dict exists $options exports] ? [dict get $options exports] : {}}]
    set full [expr {[dict exists $options full] ? [dict get $options full] : {}}]
    set classes [expr {[dict exists $options classes] ? [dict get $options classes] : {}}]
    puts "Routing $name: [llength $rows] rows"

    # Place the rows
    set placed {}
    foreach specs $rows {lappend placed [place_row $specs]}
    set row_count [llength $placed]
    load $name
    set xmin 1e9
    set xmax -1e9
    foreach items $placed {
        foreach item $items {
            lassign [dict get $item frame] fx1 - fx2 -
            set xmin [expr {min($xmin, [dict get $item x] + $fx1)}]
            set xmax [expr {max($xmax, [dict get $item x] + $fx2)}]
        }
    }

    # Collect the stubs of each channel: channel 2r below row r, 2r+1 above it
    set stubs {}
    set nets {}
    set obstacles {}
    for {set r 0} {$r < $row_count} {incr r} {
        foreach item [lindex $placed $r] {
            set x0 [dict get $item x]
            foreach terminal [dict get $item terminals] {
                lassign $terminal net x y direction layer
                set channel [expr {$direction eq "up" ? 2 * $r + 1 : 2 * $r}]
                lappend stubs [dict create net $net channel $channel x [snap [expr {$x0 + $x}]] \
                    y $y item $item layer $layer]
                dict lappend nets $net $channel
            }
            if {[dict get $item kind] eq "cell"} {
                foreach x [dict get $item obstacles] {
                    lappend obstacles [list "" [snap [expr {$x0 + $x}]] [expr {3 * $r + 1}] [expr {3 * $r + 1}]]
                }
            }
        }
    }
    foreach stub $stubs {
        if {[dict get $stub layer] eq "m3"} {
            set position [expr {3 * ([dict get $stub channel] / 2) + 2}]
            lappend obstacles [list [dict get $stub net] [dict get $stub x] $position $position]
        }
    }
    foreach net $exports {
        if {![dict exists $nets $net]} {error "$name exports $net, which none of its devices has"}
    }

    # Trunks: full-height ones first, then the sensitive nets, then the longest
    set trunks {}
    set spans {}
    dict for {net channels} $nets {
        set channels [lsort -integer -unique $channels]
        set low [position_of [lindex $channels 0]]
        set high [position_of [lindex $channels end]]
        set needed [expr {[llength $channels] > 1 || $net in $exports || [dict exists $full $net]}]
        if {$net in $exports} {set high [expr {3 * $row_count}]}
        if {[dict exists $full $net]} {
            set high [expr {3 * $row_count}]
            if {"bottom" in [concat {*}[dict get $full $net]]} {set low 0}
        }
        if {$needed} {dict set spans $net [list $low $high]}
    }
    set order {}
    dict for {net span} $spans {
        lassign $span low high
        if {[dict exists $full $net]} {
            # Narrow ranges first
            set width 0
            foreach range [dict get $full $net] {set width [expr {$width + [lindex $range 1] - [lindex $range 0]}]}
            lappend order [list 0 [expr {int($width * 1000)}] $net]
        } else {
            set rank [expr {[net_class $net $classes] eq "sensitive" ? 1 : 2}]
            lappend order [list $rank [expr {$low - $high}] $net]
        }
    }
    set sensitive_tracks {}
    foreach entry [lsort -index 0 -integer [lsort -index 1 -integer $order]] {
        lassign $entry rank - net
        lassign [dict get $spans $net] low high
        set class [net_class $net $classes]
        if {[dict exists $full $net]} {
            set ranges [dict get $full $net]
        } else {
            set ranges [list [list [expr {$xmin + 0.3}] [expr {$xmax - 0.3}]]]
        }
        foreach range $ranges {
            lassign $range x1 x2 preferred
            if {$preferred in {"" bottom}} {
                # Nearest the middle of the net's terminals
                set xs {}
                foreach stub $stubs {
                    if {[dict get $stub net] eq $net} {lappend xs [dict get $stub x]}
                }
                set xs [lsort -real $xs]
                set preferred [lindex $xs [expr {[llength $xs] / 2}]]
                set preferred [expr {min(max($preferred, $x1), $x2)}]
            }
            set found ""
            for {set step 0} {$step < 4000} {incr step} {
                set offset [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.025}]
                set x [snap [expr {$preferred + $offset}]]
                if {$x < $x1 || $x > $x2} {
                    if {$preferred + abs($offset) > $x2 && $preferred - abs($offset) < $x1} break
                    continue
                }
                if {[trunk_clash $net $x $low $high $class $obstacles $classes $sensitive_tracks] eq ""} {
                    set found $x
                    break
                }
            }
            if {$found eq ""} {error "$name: no room for a trunk of $net within $x1 to $x2"}
            lappend obstacles [list $net $found $low $high]
            dict lappend trunks $net [list $found $low $high]
        }
        if {$class eq "sensitive"} {
            # The tracks of a sensitive net run from its stubs to its trunks
            foreach channel [lsort -unique [dict get $nets $net]] {
                set xs {}
                foreach stub $stubs {
                    if {[dict get $stub net] eq $net && [dict get $stub channel] == $channel} {lappend xs [dict get $stub x]}
                }
                foreach trunk [dict get $trunks $net] {lappend xs [lindex $trunk 0]}
                lappend sensitive_tracks [list [position_of $channel] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            }
        }
    }

    # Tracks: every net of a channel, from its stubs to its trunks
    set tracks [dict create]
    for {set channel 0} {$channel < 2 * $row_count} {incr channel} {dict set tracks $channel {}}
    dict for {net channels} $nets {
        foreach channel [lsort -unique $channels] {
            set xs {}
            foreach stub $stubs {
                if {[dict get $stub net] eq $net && [dict get $stub channel] == $channel} {lappend xs [dict get $stub x]}
            }
            if {[dict exists $trunks $net]} {
                foreach trunk [dict get $trunks $net] {lappend xs [lindex $trunk 0]}
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - $rule(end)}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + $rule(end)}]
            # Metal2 area (M2.d)
            if {$x2 - $x1 < 0.8} {
                set middle [expr {($x1 + $x2) / 2.0}]
                set x1 [expr {$middle - 0.4}]
                set x2 [expr {$middle + 0.4}]
            }
            dict lappend tracks $channel [dict create net $net x1 [snap $x1] x2 [snap $x2] \
                class [net_class $net $classes]]
        }
    }

    # Levels: pack the tracks of each channel, keeping sensitive nets off the levels next to
    # switching and signal nets
    set levels [dict create]
    dict for {channel list} $tracks {
        set packed {}
        foreach track [lsort -command compare_tracks $list] {
            set level 0
            while {![level_free $packed $level $track]} {incr level}
            dict set track level $level
            lappend packed $track
        }
        dict set levels $channel $packed
    }

    # Heights, bottom up
    set y 0.0
    set row_base {}
    set level_y [dict create]
    for {set r 0} {$r < $row_count} {incr r} {
        set below [level_count [dict get $levels [expr {2 * $r}]]]
        set above [level_count [dict get $levels [expr {2 * $r + 1}]]]
        set height 0
        foreach item [lindex $placed $r] {
            lassign [dict get $item frame] - fy1 - fy2
            set height [expr {max($height, $fy2 - $fy1)}]
        }
        set base [snap [expr {$y + $rule(channel_margin) + max($below - 1, 0) * $rule(level) + \
            ($below > 0 ? $rule(row_margin) : 0)}]]
        set top [snap [expr {$base + $height}]]
        lappend row_base [list $base $top]
        dict set level_y [expr {2 * $r}] [list $base -1]
        dict set level_y [expr {2 * $r + 1}] [list $top 1]
        set y [expr {$top + ($above > 0 ? $rule(row_margin) + ($above - 1) * $rule(level) : 0) + \
            $rule(channel_margin)}]
    }
    set block_top [snap $y]
    for {set r 0} {$r < $row_count} {incr r} {
        lassign [lindex $row_base $r] base top
        set last [lindex $placed $r end]
        puts [format "  row %d: y %.2f to %.2f um, x 0 to %.2f um" $r $base $top [dict get $last right]]
        foreach item [lindex $placed $r] {
            if {[dict get $item kind] in {ptap ntap}} continue
            lassign [dict get $item frame] fx1 - fx2 -
            set label [expr {[dict exists $item path] ? [dict get $item path] : [dict get $item cell]}]
            puts [format "    %-24s x %.2f to %.2f" $label [expr {[dict get $item x] + $fx1}] [expr {[dict get $item x] + $fx2}]]
        }
    }

    # Draw the items and their wells
    for {set r 0} {$r < $row_count} {incr r} {
        set base [lindex $row_base $r 0]
        set well ""
        foreach item [lindex $placed $r] {
            lassign [dict get $item frame] - fy1 - -
            set x [dict get $item x]
            set origin_y [snap [expr {$base - $fy1}]]
            switch [dict get $item kind] {
                device {
                    getcell [dict get $item cell] child 0 0 parent [um $x] [um $origin_y]
                    identify [string map {. _} [dict get $item path]]
                }
                cell {
                    getcell [dict get $item cell] child 0 0 parent [um $x] [um $origin_y]
                }
                default {
                    draw_tap [dict get $item kind] $x $origin_y
                }
            }
            # Gather runs of one well, to be drawn as one NWell
            set class [dict get $item class]
            lassign [dict get $item core] cx1 cy1 cx2 cy2
            set core [list [expr {$x + $cx1}] [expr {$origin_y + $cy1}] [expr {$x + $cx2}] [expr {$origin_y + $cy2}]]
            if {[string match p:* $class] && $well ne "" && [lindex $well 0] eq $class} {
                lset well 1 [bounds [list [lindex $well 1] $core]]
            } else {
                if {$well ne ""} {draw_well $well}
                set well [expr {[string match p:* $class] ? [list $class $core] : ""}]
            }
        }
        if {$well ne ""} {draw_well $well}
    }

    # Draw the tracks and the stubs to them
    set track_y [dict create]
    set track_runs [dict create]
    dict for {channel packed} $levels {
        lassign [dict get $level_y $channel] edge sign
        foreach track $packed {
            set level [dict get $track level]
            set ty [snap [expr {$edge + $sign * ($rule(row_margin) + $level * $rule(level))}]]
            paint_box m2 [dict get $track x1] [expr {$ty - $rule(track) / 2}] [dict get $track x2] [expr {$ty + $rule(track) / 2}]
            dict set track_y "$channel [dict get $track net]" $ty
            dict lappend track_runs [dict get $track net] [list [dict get $track x1] [dict get $track x2] $ty]
        }
    }
    foreach stub $stubs {
        set channel [dict get $stub channel]
        set r [expr {$channel / 2}]
        set item [dict get $stub item]
        lassign [dict get $item frame] - fy1 - -
        set origin_y [expr {[lindex $row_base $r 0] - $fy1}]
        set y0 [expr {$origin_y + [dict get $stub y]}]
        set ty [dict get $track_y "$channel [dict get $stub net]"]
        set x [dict get $stub x]
        if {[dict get $stub layer] eq "m1"} {
            paint_box m1 [expr {$x - $rule(stub) / 2}] $y0 [expr {$x + $rule(stub) / 2}] $ty
            via m1 $x $ty
        } else {
            paint_box m3 [expr {$x - $rule(trunk) / 2}] $y0 [expr {$x + $rule(trunk) / 2}] $ty
            via m2 $x $ty 0
        }
    }

    # Draw the trunks
    set m3 {}
    set drawn [dict create]
    dict for {net list} $trunks {
        foreach trunk $list {
            lassign $trunk x low high
            set ys {}
            for {set channel 0} {$channel < 2 * $row_count} {incr channel} {
                if {[dict exists $track_y "$channel $net"]} {lappend ys [dict get $track_y "$channel $net"]}
            }
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - $rule(end)}]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + $rule(end)}]
            if {$net in $exports} {set y2 $block_top}
            paint_box m3 [expr {$x - $rule(trunk) / 2}] $y1 [expr {$x + $rule(trunk) / 2}] $y2
            foreach ty $ys {via m2 $x $ty 0}
            lappend m3 $x
            dict lappend drawn $net [list $x $y1 $y2]
        }
    }

    # The block's own record
    set terminals {}
    foreach net $exports {
        foreach trunk [dict get $trunks $net] {
            lappend terminals [list $net [lindex $trunk 0] $block_top up m3]
        }
    }
    foreach stub $stubs {
        if {[dict get $stub layer] eq "m3"} {lappend m3 [dict get $stub x]}
    }
    foreach obstacle $obstacles {
        if {[lindex $obstacle 0] eq ""} {lappend m3 [lindex $obstacle 1]}
    }
    foreach track [concat {*}[dict values $levels]] {
        set xmin [expr {min($xmin, [dict get $track x1])}]
        set xmax [expr {max($xmax, [dict get $track x2])}]
    }
    set left_edge {}
    set right_edge {}
    foreach items $placed {
        lappend left_edge [dict get [lindex $items 0] class]
        lappend right_edge [dict get [lindex $items end] class]
    }
    puts [format "  %s: %.2f um by %.2f um" $name [expr {$xmax - $xmin}] $block_top]
    return [dict create frame [list [snap $xmin] 0 [snap $xmax] $block_top] terminals $terminals \
        trunks [lsort -real -unique $m3] drawn $drawn track_y $track_y tracks $track_runs \
        edges [list [lsort -unique $left_edge] [lsort -unique $right_edge]]]
}

# Position of a channel among rows: channel 2r at 3r, row r at 3r+1, channel 2r+1 at 3r+2
proc position_of {channel} {
    return [expr {3 * ($channel / 2) + ($channel % 2 ? 2 : 0)}]
}

proc net_class {net classes} {
    foreach {pattern class} $classes {
        if {[string match $pattern $net]} {return $class}
    }
    return quiet
}

proc trunk_clash {net x low high class obstacles classes sensitive_tracks} {
    global rule
    foreach obstacle $obstacles {
        lassign $obstacle other ox olow ohigh
        if {$other eq $net || $ohigh < $low || $olow > $high} continue
        set distance [expr {abs($x - $ox)}]
        if {$distance < $rule(trunk_pitch) - 1e-6} {return "[expr {$other eq "" ? "a subcell" : $other}] at $ox"}
        set pair [lsort [list $class [net_class $other $classes]]]
        if {$pair in {{sensitive switching} {sensitive signal}} && $distance < $rule(sensitive_gap)} {
            return "$other at $ox, too near"
        }
    }
    if {$class eq "switching"} {
        foreach track $sensitive_tracks {
            lassign $track position x1 x2
            if {$position >= $low && $position <= $high && $x > $x1 - 0.5 && $x < $x2 + 0.5} {
                return "a sensitive track"
            }
        }
    }
    return ""
}

proc compare_tracks {a b} {
    set wide [expr {([dict get $b x2] - [dict get $b x1]) - ([dict get $a x2] - [dict get $a x1])}]
    if {$wide != 0} {return [expr {$wide > 0 ? 1 : -1}]}
    return [string compare [dict get $a net] [dict get $b net]]
}

proc level_free {packed level track} {
    global rule
    set class [dict get $track class]
    foreach other $packed {
        set apart [expr {max([dict get $other x1] - [dict get $track x2], [dict get $track x1] - [dict get $other x2])}]
        set distance [expr {abs([dict get $other level] - $level)}]
        if {$distance == 0 && $apart < $rule(track_gap)} {return 0}
        set pair [lsort [list $class [dict get $other class]]]
        if {$pair in {{sensitive switching} {sensitive signal}} && $distance <= 1 && $apart < 1.0} {return 0}
    }
    return 1
}

proc level_count {packed} {
    set count 0
    foreach track $packed {set count [expr {max($count, [dict get $track level] + 1)}]}
    return $count
}

proc draw_well {well} {
    global rule
    lassign $well class core
    lassign $core x1 y1 x2 y2
    paint_box nwell [expr {$x1 - $rule(well_margin)}] [expr {$y1 - $rule(well_margin)}] \
        [expr {$x2 + $rule(well_margin)}] [expr {$y2 + $rule(well_margin)}]
}
