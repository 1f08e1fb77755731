# Pixel core layout

set here [file dirname [file normalize [info script]]]
set build [file join [file dirname $here] build layout]
file mkdir $build
cd $build
file delete {*}[glob -nocomplain *.mag]

# Coordinates are in um, snapped to the 5 nm grid
proc um {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc paint_centre {layer x y width height} {
    paint_box $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Paint a via over its full 0.2 um square, with pads lengthened along the line that leaves it
# (V1.c1, M2.c1). Magic cuts the hole on GDS output.
proc via {lower x y {vertical 1}} {
    set upper [dict get {m1 m2 m2 m3 m3 m4 m4 m5} $lower]
    set cut [dict get {m1 via1 m2 via2 m3 via3 m4 via4} $lower]
    if {$lower eq "m1"} {
        paint_centre m1 $x $y 0.21 0.29
    } elseif {$vertical} {
        paint_centre $lower $x $y 0.20 0.30
    } else {
        paint_centre $lower $x $y 0.30 0.20
    }
    if {$vertical} {
        paint_centre $upper $x $y 0.30 0.20
    } else {
        paint_centre $upper $x $y 0.20 0.30
    }
    paint_centre $cut $x $y 0.20 0.20
}

# Bring a bottom plate down to a Metal3 trunk, or a top plate by way of a Metal5 island
proc plate_down {x y} {
    paint_centre m4 $x $y 0.4 0.4
    paint_centre via4 $x $y 0.2 0.2
    via m3 $x $y
}

proc top_down {x y} {
    paint_centre m5 $x $y 0.82 0.82
    paint_centre via5 $x $y 0.62 0.62
    plate_down $x $y
}

# Generated devices

# Cells are drawn one at a time, and the kit's generators work in a scratch cell of their own
proc edit {name} {
    set ::current $name
    load $name
}

proc generated {generator args} {
    load generator_scratch
    box values 0 0 0 0
    magic::gencell $generator generated_device {*}$args
    set name [instance list celldef generated_device]
    select cell generated_device
    delete
    load $::current
    return $name
}

proc capacitor {w} {
    global cache
    if {![info exists cache(cap$w)]} {
        set cache(cap$w) [generated sg13g2::cap_cmim w [um $w] l [um $w]]
    }
    return $cache(cap$w)
}

# Generate a transistor once for each size and find its diffusion contacts, left to right, and its
# gate contacts, in the cell's own um. Gates are contacted at the bottom only and no contact takes
# a via, so that every stub leaves its terminal freely.
proc generate {kind w l nf} {
    global cache
    set key "$kind $w $l $nf"
    if {[info exists cache($key)]} {return $cache($key)}
    set name [generated sg13g2::sg13_lv_$kind w [um $w] l [um $l] nf $nf \
        viagate 0 viasrc 0 viadrn 0 topc 0 botc 1]
    writeall force $name

    # Read the contacts back from the cell
    set handle [open $name.mag]
    set layer ""
    set contacts {}
    set gates {}
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer in {ndiffc pdiffc} && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend contacts [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
        } elseif {[regexp {^rlabel \S+ (?:s )?(\S+) (\S+) \S+ \S+ \S+ G\d*$} $line -> x y]} {
            lappend gates [list [expr {$x * 0.005}] [expr {$y * 0.005}]]
        }
    }
    close $handle
    set contacts [lsort -real -index 0 $contacts]
    if {[llength $contacts] != $nf + 1} {error "$name: found [llength $contacts] diffusion contacts"}
    set cache($key) [list $name $contacts $gates]
    return $cache($key)
}

# Place a transistor by its centre and queue its terminals. Drains and sources alternate from the
# left and rise to the track of their net above the row, gates fall to the one below. A lying
# device is turned by 90 degrees, drain on top, source below and its gate jogged out at the left.
proc mos {name kind w l nf x y drain gate source {lying 0}} {
    lassign [generate $kind [expr {double($w) / $nf}] $l $nf] cell contacts gates
    if {!$lying} {
        getcell $cell child 0 0 parent [um $x] [um $y]
        identify [string map {. _} $name]
        set index 0
        foreach contact $contacts {
            lassign $contact cx cy
            terminal [expr {$index % 2 ? $source : $drain}] [expr {$x + $cx}] [expr {$y + $cy}] up
            incr index
        }
        foreach contact $gates {
            lassign $contact cx cy
            terminal $gate [expr {$x + $cx}] [expr {$y + $cy}] down
        }
        return
    }
    getcell $cell 90 child 0 0 parent [um $x] [um $y]
    identify [string map {. _} $name]
    lassign $contacts first second
    terminal $drain [expr {$x + [lindex $first 1]}] [expr {$y - [lindex $first 0]}] up
    terminal $source [expr {$x + [lindex $second 1]}] [expr {$y - [lindex $second 0]}] down
    lassign [lindex $gates 0] cx cy
    set jog [expr {$x + $cy - 0.55}]
    paint_box m1 [expr {$jog - 0.13}] [expr {$y - $cx - 0.13}] [expr {$x + $cy + 0.08}] [expr {$y - $cx + 0.13}]
    terminal $gate $jog [expr {$y - $cx}] down
}

proc terminal {net x y direction {layer m1}} {
    lappend ::terminals [list $net [um $x] [um $y] $direction $layer]
}

# A substrate tap (ptap) or well tap (ntap) two contacts high, standing on y
proc tap {kind x y net} {
    paint_box [dict get {ptap psd ntap nsd} $kind] [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.66}]
    paint_box m1 [expr {$x - 0.08}] [expr {$y + 0.02}] [expr {$x + 0.08}] [expr {$y + 0.64}]
    paint_box [dict get {ptap psc ntap nsc} $kind] [expr {$x - 0.08}] [expr {$y + 0.07}] [expr {$x + 0.08}] [expr {$y + 0.59}]
    terminal $net $x [expr {$y + 0.33}] up
}

# Wiring

# Tracks are Metal2 runs at a height y, given as {y {net x1 x2 ...}}. Each queued terminal goes
# straight up or down on Metal1 (Metal3 from a subcell) to the nearest track of its net. Each
# Metal3 trunk {net x y1 y2} takes a Via2 wherever it crosses a track of its own net, and each
# vertical Metal1 strap a Via1.
proc crossings {tracks net x y1 y2} {
    set found {}
    foreach {ty runs} $tracks {
        foreach {other x1 x2} $runs {
            if {$other eq $net && $x >= $x1 && $x <= $x2 && $ty >= $y1 && $ty <= $y2} {lappend found $ty}
        }
    }
    return $found
}

proc wire {tracks trunks {straps {}}} {
    foreach {y runs} $tracks {
        foreach {net x1 x2} $runs {paint_box m2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]}
    }
    foreach item $::terminals {
        lassign $item net x y direction layer
        set reach ""
        foreach {ty runs} $tracks {
            foreach {other x1 x2} $runs {
                if {$other ne $net || $x < $x1 || $x > $x2} continue
                set distance [expr {$direction eq "up" ? $ty - $y : $y - $ty}]
                if {$distance > 0 && ($reach eq "" || $distance < abs($reach - $y))} {set reach $ty}
            }
        }
        if {$reach eq ""} {error "no track of $net $direction from $x, $y"}
        if {$layer eq "m1"} {
            paint_box m1 [expr {$x - 0.08}] $y [expr {$x + 0.08}] $reach
            via m1 $x $reach
        } else {
            paint_box m3 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $reach
            via m2 $x $reach 0
        }
    }
    foreach {net x y1 y2} $trunks {
        paint_box m3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        foreach ty [crossings $tracks $net $x $y1 $y2] {via m2 $x $ty 0}
    }
    foreach {net x y1 y2} $straps {
        paint_box m1 [expr {$x - 0.12}] $y1 [expr {$x + 0.12}] $y2
        foreach ty [crossings $tracks $net $x $y1 $y2] {via m1 $x $ty}
    }
    set ::terminals {}
}

# Subcells

# Draw a cell of one row. The trunks that reach its top edge are its pins, which the level above
# joins on Metal3 to its own tracks.
proc subcell {name height transistors taps well tracks trunks} {
    global pins
    edit $name
    set ::terminals {}
    foreach {device kind w l nf x y drain gate source} $transistors {
        mos $device $kind $w $l $nf $x $y $drain $gate $source
    }
    foreach {kind x y net} $taps {tap $kind $x $y $net}
    paint_box nwell {*}$well
    wire $tracks $trunks
    set pins($name) {}
    foreach {net x y1 y2} $trunks {
        if {$y2 == $height} {lappend pins($name) $net $x}
    }
    set pins($name) [list $height $pins($name)]
    save $name
}

proc place {name x y {nets {}}} {
    global pins
    getcell $name child 0 0 parent [um $x] [um $y]
    lassign $pins($name) height list
    foreach {net pin} $list {
        if {[dict exists $nets $net]} {set net [dict get $nets $net]}
        terminal $net [expr {$x + $pin}] [expr {$y + $height}] up m3
    }
}

puts "Drawing the trim bit and the strobe inverters"

# One trim bit: an inverter of the bit, a NOR with arm for the enable, an inverter of the enable
# for the disable, and the two plate switches, NMOS left and PMOS right. The arm trunk stands at
# 11.58 um, where it lies under a plate of the array, not under a gap between two, in all three
# places that a bit starts (0, 14.94 and 29.88 um, against the array's pitch of 3.44 um).
subcell trim_bit 6.26 {
    xinvn    nmos 0.36 0.13 1   1.155  2.785   trimb   trim    vss
    xnorna   nmos 0.36 0.13 1   2.385  2.785   enable  trimb   vss
    xnornb   nmos 0.36 0.13 1   3.615  2.785   enable  arm     vss
    xenn     nmos 0.36 0.13 1   4.845  2.785   disable enable  vss
    xtop     nmos 0.5  0.13 1   6.075  2.855   plate   enable  vtrim
    xbottom  nmos 0.5  0.13 1   7.305  2.855   plate   disable vss
    xinvp    pmos 0.5  0.13 1   9.835  2.855   trimb   trim    vddd
    xnorpa   pmos 0.5  0.13 1  11.065  2.855   pullup  trimb   vddd
    xnorpb   pmos 0.5  0.13 1  12.295  2.855   enable  arm     pullup
    xenp     pmos 0.5  0.13 1  13.525  2.855   disable enable  vddd
} {
    ptap 0.18 2.33 vss
    ntap 8.86 2.33 vddd
} {8.4 2.02 14.24 3.51} {
    0.3   {disable 6.905 7.705}
    0.72  {enable 4.7 13.67}
    1.14  {arm 3.47 12.44}
    1.56  {trimb 2.24 11.21}
    1.98  {trim 1.01 9.98}
    3.86  {enable 1.985 12.185}
    4.28  {disable 4.445 13.415}
    4.7   {trimb 0.755 9.725  pullup 10.665 12.695}
    5.12  {vss 0.035 7.705  vddd 8.715 13.925}
    5.54  {plate 5.675 7.195}
    5.96  {vtrim 5.46 6.475}
} {
    vtrim    5.605  5.815  6.26
    plate    6.825  5.395  6.26
    vss      3.87   4.975  6.26
    vddd    10.7    4.975  6.26
    trim     9.835  1.835  6.26
    arm     11.58   0.995  6.26
    trimb    9.355  1.415  4.845
    enable   6.075  0.575  4.005
    disable  7.305  0.155  4.425
}

# Strobe inverters: arm and az in the comparator, inj with smaller devices in the charge amplifier
subcell inverter 2.9 {
    xp  pmos 0.5  0.13 1  1.435  1.175  out in vddd
    xn  nmos 0.36 0.13 1  3.965  1.105  out in vss
} {
    ntap 0.46 0.65 vddd
    ptap 2.99 0.65 vss
} {0 0.34 2.15 1.83} {
    0.3  {in 1.29 4.11}
    2.18 {out 1.035 3.855}
    2.6  {vddd 0.315 1.835  vss 2.845 4.365}
} {
    in   3.965  0.155  2.9
    out  3.485  2.035  2.9
    vddd 1.69   2.455  2.9
    vss  3.02   2.455  2.9
}

subcell inverter_small 2.7 {
    xp  pmos 0.3  0.13 1  1.435  1.075  out in vddd
    xn  nmos 0.15 0.13 1  3.995  1.035  out in vss
} {
    ntap 0.46 0.65 vddd
    ptap 2.99 0.65 vss
} {0 0.34 2.15 1.63} {
    0.3  {in 1.29 4.14}
    1.98 {out 1.035 3.855}
    2.4  {vddd 0.315 1.835  vss 2.845 4.425}
} {
    in   3.995  0.155  2.7
    out  3.535  1.835  2.7
    vddd 1.69   2.255  2.7
    vss  3.055  2.255  2.7
}

# Core

puts "Drawing the core"
edit pixel_core
set terminals {}

# Transistors in five rows, bottom first. Drain, gate and source are the core's nets, and internal
# nets take their block's name: azb, armb, plate, stack1 and stack2 in the comparator, inj_plate,
# inj_b, lower, copylow, mirror, lift and cascode in the charge amplifier, tail, gate, pullup and
# driver_armb in the driver. The second half of the source's upper device is entered with drain and
# source swapped, so that its contact next to the copy is a source, like the first half's.
set transistors {
    xamp.xsource.a       nmos 20   1    5  34.23   11.815  amp         vbn_csa     lower
    xamp.xcopy           nmos 4    1    1  39.09   11.815  mirror      vbn_csa     copylow
    xamp.xsource.b       nmos 20   1    5  43.95   11.815  lower       vbn_csa     amp

    xcomparator.xhold    nmos 0.3  0.13 1   1.155  19.625  middle      azb         vaz
    xcomparator.xazout   nmos 0.5  0.13 1   2.385  19.725  middle      az          first
    xcomparator.xaznode  nmos 0.5  0.13 1   3.615  19.725  node        az          middle
    xcomparator.xdummy   nmos 0.25 0.13 1   4.875  19.61   node        azb         node
    xcomparator.xin1     nmos 2    1    1   6.57   20.475  first       node        vss
    xcomparator.xin2a    nmos 3    1    1   8.67   20.975  out         first       stack2
    xcomparator.xin2b    nmos 3    1    1  10.77   20.975  stack2      first       stack1
    xcomparator.xin2c    nmos 3    1    1  12.87   20.975  stack1      first       vss
    xcomparator.xload1   pmos 1.5  2    1  16.77   20.225  first       vbp_cmp     vdda
    xcomparator.xload2   pmos 1    2    1  19.87   19.975  out         vbp_cmp     vdda
    xcomparator.xplatep  pmos 0.5  0.13 1  34.895  19.725  plate       armb        vth
    xcomparator.xplaten  nmos 0.36 0.13 1  37.425  19.655  plate       armb        vss
    xamp.xcal            nmos 0.3  0.13 1  44.065  19.625  inj_plate   inj         vcal
    xamp.xground         nmos 0.3  0.13 1  45.295  19.625  inj_plate   inj_b       vss

    xdriver.xsource      nmos 8    2    1  15.41   31.685  col         vbn_out     tail
    xfollower.xdriver    nmos 16   2    2  38.65   31.685  vdda        amp         sf

    xdriver.xarmp        pmos 1    0.13 1   1.435  41.685  driver_armb arm         vddd
    xdriver.xnorpa       pmos 1    0.13 1   2.665  41.685  pullup      out         vddd
    xdriver.xnorpb       pmos 1    0.13 1   3.895  41.685  gate        driver_armb pullup
    xdriver.xarmn        nmos 0.15 4    1   8.39   41.265  driver_armb arm         vss
    xdriver.xdelay       nmos 1    1    1  12.02   41.685  vss         driver_armb vss
    xdriver.xnorna       nmos 0.36 0.13 1  13.685  41.365  gate        out         vss
    xdriver.xnornb       nmos 0.36 0.13 1  14.915  41.365  gate        driver_armb vss
    xdriver.xswitch      nmos 1    0.13 1  16.145  41.685  tail        gate        vss
    xamp.xdiode          pmos 3    4    1  19.89   42.685  mirror      mirror      vdda
    xamp.xlift           pmos 3    4    1  24.99   42.685  lift        mirror      vdda
    xamp.xcascode        pmos 32   0.3  8  31.34   43.185  amp         vcasp       cascode
    xamp.xinput          pmos 16   0.3  4  36.14   43.185  cascode     in          vdda
    xamp.xfeedback       pmos 2    5    1  40.91   42.185  lift        vfb         in
    xfollower.xclampupper nmos 0.3 0.13 1  45.2    41.335  vdda        vfb         clamp
    xfollower.xclamplower nmos 0.3 0.13 1  46.43   41.335  clamp       vfb         sf
}

# Devices whose one finger is too wide for its row lie along it. Never split such a finger instead:
# narrower fingers of the same total width conduct less at these gate voltages than the
# schematic's device and its bias replica.
set lying {
    xfollower.xsource    nmos 12   4    1   7.555  29.75   sf          vbn_sf      vss
}

set taps {
    ptap 30.06 9.54 vss
    ptap 0.18 19.2 vss    ntap 14.86 19.2 vdda   ntap 33.92 19.2 vth   ptap 36.45 19.2 vss
    ptap 0.18 27.41 vss   ptap 35.55 27.41 vss
    ntap 0.46 40.91 vddd  ptap 5.45 40.91 vss    ntap 27.9 40.91 vdda
}

set wells {
    14.4  18.89 21.52 21.38
    33.46 18.89 35.61 20.38
    0     40.6   4.61 42.59
    17.24 40.6  44.06 45.59
}

# Trim bits 4, 3 and 2 in row 0 and 1 and 0 in row 1, then the strobe inverters in row 2
set cells {
    trim_bit        0     0.3   {trim trim4 plate plate4}
    trim_bit        14.94 0.3   {trim trim3 plate plate3}
    trim_bit        29.88 0.3   {trim trim2 plate plate2}
    trim_bit        0     9.54  {trim trim1 plate plate1}
    trim_bit        14.94 9.54  {trim trim0 plate plate0}
    inverter        23.32 19.2  {in arm out armb}
    inverter        28.39 19.2  {in az out azb}
    inverter_small  38.53 19.2  {in inj out inj_b}
}

foreach {name kind w l nf x y drain gate source} $transistors {
    mos $name $kind $w $l $nf $x $y $drain $gate $source
}
foreach {name kind w l nf x y drain gate source} $lying {
    mos $name $kind $w $l $nf $x $y $drain $gate $source 1
}

# The lower devices of the composite source and of its copy are single 0.5 um fingers, too long
# for any row. They stand in one column at x 45.3 um from y 25.73 um, 1.26 um apart, the copy in
# the middle, and the straps below join their contacts and gates.
set stack {xamp.xsourcelow 5 xamp.xcopylow 1 xamp.xsourcelow 5}
set finger [lindex [generate nmos 0.5 6 1] 0]
set index 0
foreach {name count} $stack {
    for {set i 0} {$i < $count} {incr i} {
        getcell $finger child 0 0 parent 45.300 [um [expr {25.73 + 1.26 * $index}]]
        identify [string map {. _} $name]_$index
        incr index
    }
}
foreach {kind x y net} $taps {tap $kind $x $y $net}
foreach {x1 y1 x2 y2} $wells {paint_box nwell $x1 $y1 $x2 $y2}
foreach {name x y nets} $cells {place $name $x $y $nets}

# Level-shift resistor: 10 strips of 16 um, 0.98 um apart, joined end to end by Metal1. The
# first end leaves the top strip upwards and the last the bottom strip downwards.
set strip [generated sg13g2::rppd w 0.500 l 16.000 guard 0 bar 0 vias 0 doports 0]
set x 26.06
set head 8.28
for {set i 0} {$i < 10} {incr i} {
    set y [expr {27.84 + (9 - $i) * 0.98}]
    getcell $strip 90 child 0 0 parent [um $x] [um $y]
    paint_centre m1 [expr {$x - $head}] $y 0.26 0.46
    paint_centre m1 [expr {$x + $head}] $y 0.26 0.46
    if {$i < 9} {
        set joint [expr {$i % 2 ? $x - $head : $x + $head}]
        paint_box m1 [expr {$joint - 0.13}] [expr {$y - 1.21}] [expr {$joint + 0.13}] [expr {$y + 0.23}]
    }
}
terminal lift [expr {$x - $head}] 36.66 up
terminal amp [expr {$x - $head}] 27.84 down

# Metal2 tracks in the channels below and above each row, bottom first. Above row 2 the node's
# track is the lowest, with vss over it, so that no stub or trunk of the node reaches the tracks
# of az and its inverse.
set tracks {
    6.91   {vss 3.725 38.18  trim2 39.315 40.115}
    7.33   {plate4 6.68 7.915  trim4 9.435 10.235  arm 11.435 41.605}
    7.75   {vtrim 5.46 35.63}
    8.17   {vddd 10.555 40.725}
    8.59   {plate3 21.62 22.86  trim3 24.375 25.175  plate2 33.145 36.85}
    9.19   {vbn_csa 31.325 46.855}

    16.15  {vss 3.725 30.205  amp 30.635 47.545}
    16.57  {plate1 6.68 8.39  trim1 9.435 10.235  vddd 10.555 25.785  lower 32.015 47.905}
    16.99  {vtrim 5.46 20.69  plate0 21.62 23.335  trim0 24.375 25.175  copylow 39.635 48.365}
    17.41  {arm 11.435 26.665  mirror 38.255 47.445}
    18.01  {azb 0.715 5.02  node 5.98 6.78  vss 37.89 46.99}
    18.43  {az 0.255 3.76}
    18.85  {vss 0.8 5.2  first 8.525 13.015  vbp_cmp 16.625 20.015  armb 34.75 37.57
            inj 43.665 44.465  inj_b 44.895 45.695}

    23.1   {vaz 1.01 1.81  node 3.215 6.335  out 7.835 18.825  vddd 24.865 40.365  vcal 43.92 44.72}
    23.52  {vss 0.035 46.99}
    23.94  {middle 0.755 4.015  stack2 9.215 10.225  stack1 11.315 12.325  arm 19.24 27.43
            inj_b 41.92 45.44}
    24.36  {first 2.495 15.725  armb 26.66 35.04  inj 42.38 44.21}
    24.78  {vdda 2.3 28.045  inj_plate 43.665 45.935}
    25.2   {az 0.255 32.5  vth 33.775 35.295}
    25.62  {azb 0.715 32.02  plate 32.67 37.315}
    26.22  {vbn_csa 38.35 45.445}
    26.64  {vbn_out 15.01 15.81  amp 17.635 39.985}
    27.06  {vbn_sf 0.48 1.28  vss 7.505 42.165}
    28.345 {lower 47.615 48.725}
    32.125 {copylow 47.925 48.725}
    35.905 {lower 47.615 48.725}

    37.44  {vss 0.035 38.18}
    37.86  {sf 7.505 48.945}
    38.28  {col 13.82 14.62  tail 15.78 16.745  lift 17.635 22.395  vdda 27.755 41.175}
    38.7   {mirror 24.845 47.445}
    39.3   {gate 14.515 16.29}
    39.72  {driver_armb 3.75 15.06  mirror 19.745 25.135}
    40.14  {out 2.52 17.005  vfb 40.51 46.575}
    40.56  {arm 1.29 19.53  vcasp 28.815 33.865  in 34.975 40.795}

    45.94  {pullup 2.265 4.295  vss 5.305 38.18  in 40.505 43.745  clamp 45.31 46.32}
    46.36  {vddd 0.315 25.63  amp 28.475 39.28  sf 46.54 48.945}
    46.78  {gate 3.495 14.805  tail 15.51 16.31  lift 22.105 38.365}
    47.2   {driver_armb 1.035 6.665  vdda 21.935 45.09}
    47.62  {mirror 17.555 25.135  cascode 29.155 37.645}
}

# Metal3 trunks. The node's keeps 1.5 um from every switching or signal trunk, and so does the
# input's. The plate trunks rise from under the array's lowest rows to their plates' tracks. The
# vss trunks at 1.32 and 46.84 um shield the node from the trunks of az and its inverse, and the
# level shift's mirror from the injection switches.
set trunks {
    node         6.19   17.865 23.245
    in          40.65   40.415 46.2
    amp         39.135  16.005 46.505
    sf          30.94    3.635 38.005
    sf          48.8    37.715 46.505
    plate4       7.77    4.055 31.865
    plate3      22.715   4.475 32.285
    plate2      33.29    4.895 32.705
    plate        32.815  8.755 29.685
    plate1       8.245   9.175 30.105
    plate0      23.19   16.845 20.205
    inj_plate   45.79   24.635 46.2
    vss         16.4     3.16  46.23
    vss          1.32   17.865 25.765
    vss         46.84   17.865 38.99
    vss         38.035   6.765 46.085
    vddd        25.485   8.025 46.505
    vdda        27.9    24.635 47.345
    vtrim       20.07    7.605 17.135
    arm         19.385   7.185 40.705
    az           0.4    18.285 25.345
    azb          0.86   17.865 25.765
    armb        34.895  18.705 24.505
    inj         44.065  18.705 24.505
    inj_b       45.295  18.705 24.085
    first       10.77   18.705 24.505
    out         16.86   22.955 40.285
    vbn_csa     38.495   9.045 26.365
    mirror      24.99   38.555 47.765
    mirror      47.3    17.265 38.845
    lower       47.76   16.425 36.05
    copylow     48.22   16.845 32.27
    lift        22.25   38.135 46.925
    tail        15.925  38.135 46.925
    gate        14.66   39.155 46.925
    driver_armb  6.52   39.575 47.345
}

# Metal1 straps of the column: sources on the left, gates in the middle, and the drains of the
# copy and of the two halves of its master on the right
set straps {
    vss      42.02  25.645 38.605
    vbn_csa  45.3   25.275 38.035
    lower    48.58  25.645 30.865
    copylow  48.58  31.945 32.305
    lower    48.58  33.205 38.605
}

wire $tracks $trunks $straps

# Unit array

# Each cell of the 11 by 11 grid holds one 2 um by 2 um cap_cmim at a pitch of 3.44 um, its 3.2 um
# Metal5 bottom plate 0.24 um from its neighbours' (M5.e) and its top plate under one TopMetal1
# sheet, the node. The grid is written top row first: a is CAC (sf), t is CTH (plate), 4 to 0 are
# the trim weights, d a dummy tied to vss on both plates, and n the node's way down, which holds no
# unit. Every group but CAC is mirrored through the centre, where weight 0 sits.
set unit_map {
    d d d d d d d d d d d
    d a 3 a a 4 a 2 a 4 d
    d 4 a 1 a t a 4 a a d
    d a 4 a 2 a 4 a a 3 d
    d d a 4 a 4 a a 3 a d
    d n a a 3 0 3 a a a d
    d d 3 a a 4 a 4 a a d
    d 3 a a 4 a 2 a 4 a d
    d a a 4 a t a 1 a 4 d
    d 4 a 2 a 4 a a 3 a d
    d d d d d d d d d d d
}

# Bottom plate nets, in the order of their Metal4 tracks under each row of the array
set plates {a sf 4 plate4 3 plate3 2 plate2 t plate 1 plate1 0 plate0}

# Pitch, half pitch and the array's outer edge, and the Metal4 shields' width under the 0.24 um
# gaps, 0.02 um wider on each side
set pitch 3.44
set half [expr {$pitch / 2}]
set shield 0.28

proc centre {index} {
    return [expr {1.6 + $index * $::pitch}]
}

set extent [expr {[centre 10] + 1.6}]

proc trunk_x {net} {
    foreach {other x y1 y2} $::trunks {
        if {$other eq $net} {return $x}
    }
    error "no trunk of $net"
}

puts "Drawing the unit array"

# Place the units and gather each row's bottom plates by net
set unit [capacitor 2]
set index 0
foreach label $unit_map {
    set row [expr {10 - $index / 11}]
    set column [expr {$index % 11}]
    incr index
    set x [centre $column]
    set y [centre $row]
    if {$label eq "n"} {
        set drop [list $x $y]
        continue
    }
    getcell $unit child 0 0 parent [um $x] [um $y]
    identify xunit_${row}_$column
    if {[dict exists $plates $label]} {dict lappend units [list $row [dict get $plates $label]] $x}
}

# Lay the node sheet over the inner units, cut back by 1.64 um (TM1.b) around the dummies above
# and below the node's way down
lassign $drop x y
set low [centre 0]
set high [centre 10]
paint_box m6 [expr {[centre 1] - 0.82}] [expr {[centre 1] - 0.82}] [expr {[centre 9] + 0.82}] [expr {[centre 9] + 0.82}]
box values [um [expr {$x - 0.82}]] [um [expr {$y - $pitch - 2.46}]] [um [expr {$x + 2.46}]] [um [expr {$y + $pitch + 2.46}]]
erase m6
paint_box m6 [expr {$x + 0.36}] [expr {$y - 0.82}] [expr {$x + 2.66}] [expr {$y + 0.82}]

# Join the ring's top plates and its bottom plates, tie them together at the middle of each side,
# and join the two inner dummies to the ring
foreach {x1 y1 x2 y2} [list $low $low $high $low  $low $high $high $high  $low $low $low $high  $high $low $high $high] {
    paint_box m6 [expr {$x1 - 0.82}] [expr {$y1 - 0.82}] [expr {$x2 + 0.82}] [expr {$y2 + 0.82}]
    paint_box m5 [expr {$x1 - 1.6}] [expr {$y1 - 1.6}] [expr {$x2 + 1.6}] [expr {$y2 + 1.6}]
}
foreach dummy [list [expr {$y - $pitch}] [expr {$y + $pitch}]] {
    paint_box m6 $low [expr {$dummy - 0.82}] $x [expr {$dummy + 0.82}]
    paint_box m5 $low [expr {$dummy - 1.6}] $x [expr {$dummy + 1.6}]
}
set middle [expr {[centre 5] + $half}]
foreach {x1 y1} [list $middle $low  $middle $high  $low $middle  $high $middle] {
    paint_centre via5 $x1 $y1 0.62 0.62
}

# Bring the node down on a Metal5 island in its own cell of the grid, at the cell's right edge, so
# that its trunk stands over stage 1's input and clear of the T-switch's strobes
set node_x [trunk_x node]
top_down $node_x $y

# Cover the wiring below the rest of the node's cell with Metal4 on vss, tied to the shield in the
# column gap at its left, and tie to it the vss track that keeps the T-switch's strobe tracks from
# stage 1's node contacts above them
paint_box m4 [expr {$x - $half}] [expr {$y - 0.75}] [expr {$node_x - 0.44}] [expr {$y + 0.75}]
paint_box m3 [expr {$x - 0.91}] 18.5 [expr {$x - 0.71}] 19.25
via m2 [expr {$x - 0.81}] 18.85 0
via m3 [expr {$x - 0.81}] 18.85

# Take each row's bottom plates down by Via4 to one Metal4 track for each net, which meets the
# net's trunk. Tracks sit 0.42 um apart around the row's centre, in the order of plates.
dict for {key xs} $units {
    lassign $key row net
    set slot [expr {[lsearch -exact $plates $net] / 2}]
    set y [expr {[centre $row] + ($slot - 3) * 0.42}]
    set trunk [trunk_x $net]
    set ends [concat $xs $trunk]
    set x1 [expr {[tcl::mathfunc::min {*}$ends] - 0.145}]
    set x2 [expr {[tcl::mathfunc::max {*}$ends] + 0.145}]
    paint_box m4 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    foreach x $xs {via m4 $x $y 0}
    via m3 $trunk $y
    lappend plate_tracks $y $x1 $x2
}

# Shield the gaps between rows of plates with Metal4 on vss, so that the node sheet sees vss there
# rather than the wiring below, and tie the ring to vss
for {set row 0} {$row < 10} {incr row} {
    set y [expr {[centre $row] + $half}]
    paint_centre m4 [expr {$extent / 2}] $y $extent $shield
    via m3 16.4 $y
}
plate_down 16.4 $high

# Shield the gaps between columns of plates in the same way, from each row gap's line up and down
# to the nearest plate track that crosses the column gap, 0.21 um clear of it (M4.b)
for {set column 0} {$column < 10} {incr column} {
    set x [expr {[centre $column] + $half}]
    set reach [expr {$shield / 2 + 0.21}]
    set blocked {}
    foreach {y x1 x2} $plate_tracks {
        if {$x1 < $x + $reach && $x2 > $x - $reach} {lappend blocked [expr {$y - 0.31}]}
    }
    for {set row 0} {$row < 10} {incr row} {
        set gap [expr {[centre $row] + $half}]
        set from 0
        set to $extent
        foreach edge $blocked {
            if {$edge + 0.62 < $gap && $edge + 0.62 > $from} {set from [expr {$edge + 0.62}]}
            if {$edge > $gap && $edge < $to} {set to $edge}
        }
        paint_box m4 [expr {$x - $shield / 2}] $from [expr {$x + $shield / 2}] $to
    }
}

# Front end capacitors

puts "Drawing the front end's capacitors"

# CF and Cinj stand side by side along the top, 1.4 um apart so that their top plates keep TM1.b,
# with their bottom plates joined as the input. The load hangs under them, its top plate joined
# to CF's as the amplifier output, which leaves below the load, 1.64 um clear of the ring's top
# plates (TM1.b). The load's bottom plate keeps 0.24 um from theirs and from the ring's (M5.e).
# The input's trunk comes down under the load's vss plate.
getcell [capacitor 6] child 0 0 parent 41.440 40.380
identify xload
getcell [capacitor 2.53] child 0 0 parent 39.375 46.085
identify xcf
getcell [capacitor 2.53] child 0 0 parent 43.305 46.085
identify xcinj
paint_box m5 39.375 44.22 43.305 47.95
paint_box m6 38.555 40.38 40.195 46.085
paint_box m6 38.46 35.53 40.1 40.38
top_down 39.135 36.16
paint_box m6 43.305 45.265 46.42 46.905
top_down 45.79 46.085
plate_down 40.65 46.085
plate_down 38.035 40.38

# Ports, in the schematic's order, each on metal that the core paints itself
set ports {
    in      m3 40.65  43.31
    col     m2 14.22  38.28
    az      m3  0.4   20.975
    arm     m3 19.385 23.945
    inj     m3 44.065 21.605
    trim4   m2  9.835  7.33
    trim3   m2 24.775  8.59
    trim2   m2 39.715  6.91
    trim1   m2  9.835 16.57
    trim0   m2 24.775 16.99
    vcal    m2 44.32  23.1
    vth     m2 34.535 25.2
    vtrim   m3 20.07  12.37
    vaz     m2  1.41  23.1
    vfb     m2 40.91  40.14
    vcasp   m2 31.34  40.56
    vbn_csa m3 38.495 17.705
    vbn_sf  m2  0.88  27.06
    vbp_cmp m2 18.32  18.85
    vbn_out m2 15.41  26.64
    vdda    m3 27.9   35.99
    vddd    m3 25.485 27.265
    vss     m3 16.4   26.425
    amp     m3 39.135 31.465
    sf      m3 30.94  20.805
    node    m3  6.19  21.395
    first   m3 10.77  22.025
    middle  m2  2.385 23.94
}
set index 0
foreach {name layer x y} $ports {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make [incr index]
}

# Write the cells and the GDS into the build folder
cellname delete generator_scratch
set written {}
foreach cell [cellname list allcells] {
    if {![string match (*) $cell]} {lappend written $cell}
}
writeall force {*}$written
gds write pixel_core.gds
puts "Wrote $build/pixel_core.gds"
quit -noprompt
