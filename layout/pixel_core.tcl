# Pixel core layout

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set build [file join $root build layout]
file mkdir $build
cd $build
file delete {*}[glob -nocomplain *.mag]
source [file join $here placeroute.tcl]
source [file join $here capacitors.tcl]

# Schematic files, pixel_core first
set schematic {pixel_core charge_amp follower comparator trim_array driver}

# Transistor rows, bottom first. A name is a device of the schematic, @NAME a subcell use below,
# {at X} starts the next item at X um or further right, and {tap} ties the well or substrate there.
set floorplan {
    {@bit4 @bit3 @bit2}
    {@bit1 @bit0 xamp.xsource xamp.xsourcelow}
    {xcomparator.xhold xcomparator.xazout xcomparator.xaznode xcomparator.xdummy xcomparator.xin1
     xcomparator.xin2a xcomparator.xin2b xcomparator.xin2c
     xcomparator.xload1 xcomparator.xload2 @arm @az xcomparator.xplatep xcomparator.xplaten
     @inj xamp.xcal xamp.xground}
    {xfollower.xsource xdriver.xsource xamp.xshift xfollower.xdriver xamp.xcopy xamp.xcopylow}
    {xdriver.xarmp xdriver.xnorpa xdriver.xnorpb xdriver.xarmn xdriver.xdelay xdriver.xnorna
     xdriver.xnornb xdriver.xswitch
     xamp.xdiode xamp.xlift {tap} xamp.xcascode xamp.xinput xamp.xfeedback}
}

# Devices drawn lying, with their finger along the row, and the strips of each resistor. A finger
# is never split instead, because narrower fingers of the same total width conduct less at these
# gate voltages than the schematic's device and its bias replica.
set lying {xfollower.xsource xamp.xcopylow}
set strips {xamp.xshift 10}

# Subcells drawn once: name, the roles' rows, and each use with its devices
set templates {
    trim_bit {{xinvn xnorna xnornb xenn xtop xbottom xinvp xnorpa xnorpb xenp}}
    inverter {{p n}}
}
set uses {}
for {set bit 0} {$bit < 5} {incr bit} {
    set roles {}
    foreach role {xinvp xinvn xnorpa xnorpb xnorna xnornb xenp xenn xtop xbottom} {
        lappend roles $role xtrim.$role$bit
    }
    lappend uses bit$bit trim_bit $roles
}
lappend uses arm inverter {p xcomparator.xarmp n xcomparator.xarmn}
lappend uses az inverter {p xcomparator.xazp n xcomparator.xazn}
lappend uses inj inverter {p xamp.xinvp n xamp.xinvn}

# Nets by how they may couple. The charge amplifier input, the comparator node, stage 1's output
# and the gate line of the level shift's mirror are sensitive. Strobes, trim plates, logic and the column are switching. The
# amplifier output and the nodes that follow it are signals that would add to CF.
set classes {
    in sensitive node sensitive first sensitive xamp.mirror sensitive
    amp signal xamp.lift signal xamp.cascode signal sf signal
    az switching arm switching inj switching trim? switching col switching
    xamp.inj_b switching xamp.plate switching
    xcomparator.armb switching xcomparator.azb switching xcomparator.plate switching
    out switching
    xtrim.* switching xdriver.* switching
}

# Read the schematic

proc spice_value {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> number suffix]} {
        error "cannot read the value $text"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9} [string tolower $suffix]]
    return [expr {$number * $scale}]
}

proc read_spice {paths} {
    set subcircuits [dict create]
    foreach path $paths {
        set handle [open $path]
        set lines {}
        foreach line [split [read $handle] "\n"] {
            regsub {\$.*} $line "" line
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $handle
        set current ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    set current [lindex $words 1]
                    dict set subcircuits $current [dict create ports [lrange $words 2 end] elements {}]
                }
                .ends {set current ""}
                .* {}
                default {
                    if {$current eq ""} continue
                    set nets {}
                    set params [dict create]
                    foreach word [lrange $words 1 end] {
                        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                            dict set params $key $value
                        } else {
                            lappend nets $word
                        }
                    }
                    set model [lindex $nets end]
                    set element [dict create name [lindex $words 0] nets [lrange $nets 0 end-1] model $model params $params]
                    dict with subcircuits $current {lappend elements $element}
                }
            }
        }
    }
    return $subcircuits
}

# Flatten pixel_core into the global arrays device (MOS), resistor and capacitor, keyed by path
proc flatten {subcircuits cell prefix netmap} {
    global device capacitor resistor
    foreach element [dict get $subcircuits $cell elements] {
        set path $prefix[dict get $element name]
        set nets {}
        foreach net [dict get $element nets] {
            lappend nets [expr {[dict exists $netmap $net] ? [dict get $netmap $net] : "$prefix$net"}]
        }
        set model [dict get $element model]
        set params [dict get $element params]
        if {[dict exists $subcircuits $model]} {
            set inner [dict create]
            foreach port [dict get $subcircuits $model ports] net $nets {dict set inner $port $net}
            flatten $subcircuits $model "$path." $inner
        } elseif {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            set record [dict create kind [string map {sg13_lv_ ""} $model] \
                nets [dict create d [lindex $nets 0] g [lindex $nets 1] s [lindex $nets 2] b [lindex $nets 3]] \
                w [expr {[spice_value [dict get $params w]] * 1e6}] \
                l [expr {[spice_value [dict get $params l]] * 1e6}] \
                ng [expr {[dict exists $params ng] ? int([dict get $params ng]) : 1}]]
            if {[dict exists $params m] && [dict get $params m] != 1} {error "$path: m is not drawn for transistors"}
            set device($path) $record
        } elseif {$model eq "rppd"} {
            if {[lindex $nets 2] ne "vss"} {error "$path: a resistor body must be the substrate, vss"}
            set resistor($path) [dict create nets [dict create a [lindex $nets 0] b [lindex $nets 1]] \
                w [expr {[spice_value [dict get $params w]] * 1e6}] \
                l [expr {[spice_value [dict get $params l]] * 1e6}]]
            if {[dict exists $params m] && [dict get $params m] != 1} {error "$path: m is not drawn for resistors"}
        } elseif {$model eq "cap_cmim"} {
            set capacitor($path) [dict create top [lindex $nets 0] bottom [lindex $nets 1] \
                w [expr {[spice_value [dict get $params w]] * 1e6}] \
                l [expr {[spice_value [dict get $params l]] * 1e6}] \
                m [expr {[dict exists $params m] ? int([dict get $params m]) : 1}]]
        } else {
            error "$path: no layout for the model $model"
        }
    }
}

set paths {}
foreach cell $schematic {lappend paths [file join $root cells $cell.spice]}
set subcircuits [read_spice $paths]
set ports [dict get $subcircuits pixel_core ports]
set portmap [dict create]
foreach port $ports {dict set portmap $port $port}
array set resistor {}
flatten $subcircuits pixel_core "" $portmap
puts "Read the schematic: [array size device] transistors, [array size resistor] resistors, [array size capacitor] capacitors, [llength $ports] ports"

# Which devices each net touches
foreach path [array names device] {
    dict for {role net} [dict get $device($path) nets] {lappend net_users($net) $path}
    if {[dict get $device($path) kind] eq "nmos" && [dict get $device($path) nets b] ne "vss"} {
        error "$path: an NMOS body must be the substrate, vss"
    }
}
foreach path [array names resistor] {
    dict for {end net} [dict get $resistor($path) nets] {lappend net_users($net) $path}
}
foreach path [array names capacitor] {
    lappend net_users([dict get $capacitor($path) top]) $path
    lappend net_users([dict get $capacitor($path) bottom]) $path
}

# Build the subcells

# Uses with equal sizes and equal connections share one cell. A net leaves the cell when any use
# connects it outside the use, or it is a port.
proc build_templates {} {
    global templates uses device net_users ports cells use_item
    set signatures [dict create]
    foreach {use template roles} $uses {
        set signature [list $template]
        set pattern [dict create]
        set nets {}
        foreach {role path} $roles {
            if {![info exists device($path)]} {error "use $use names $path, which the schematic lacks"}
            set record $device($path)
            lappend signature [dict get $record kind] [dict get $record w] [dict get $record l] [dict get $record ng]
            foreach terminal {d g s b} {
                set net [dict get $record nets $terminal]
                if {![dict exists $pattern $net]} {dict set pattern $net [dict size $pattern]}
                lappend signature [dict get $pattern $net]
                lappend nets $net
            }
        }
        dict lappend signatures $signature [list $use $roles $nets]
    }
    set count [dict create]
    dict for {signature group} $signatures {
        set template [lindex $signature 0]
        dict incr count $template
        set name ${template}_[dict get $count $template]
        lassign [lindex $group 0] - first_roles first_nets
        set exports {}
        foreach member $group {
            lassign $member - roles nets
            set own {}
            foreach {role path} $roles {lappend own $path}
            foreach net $nets first $first_nets {
                if {$first in $exports} continue
                set outside [expr {$net in $ports}]
                foreach user $net_users($net) {
                    if {$user ni $own} {set outside 1}
                }
                if {$outside} {lappend exports $first}
            }
        }
        set rows {}
        foreach row [dict get $templates $template] {
            set specs {}
            foreach role $row {lappend specs [list device [dict get $first_roles $role]]}
            lappend rows $specs
        }
        set cells($name) [route_block $name $rows [dict create exports $exports classes $::classes]]
        save $name
        foreach member $group {
            lassign $member use roles nets
            set netmap [dict create]
            foreach net $nets first $first_nets {dict set netmap $first $net}
            set use_item($use) [list cell $name $netmap]
        }
    }
}

build_templates

# Capacitors

# The unit array holds every cap_cmim of unit size with its top plate on the node
set array_groups {}
set array_labels [dict create]
set array_units 0
foreach path [lsort [array names capacitor]] {
    set record $capacitor($path)
    if {[dict get $record top] ne "node"} continue
    if {[dict get $record w] != $unit(mim) || [dict get $record l] != $unit(mim)} {
        error "$path: an array capacitor must be one $unit(mim) um unit, m times"
    }
    lappend array_groups [list $path [dict get $record m]]
    dict set array_labels $path [dict get $record bottom]
    incr array_units [dict get $record m]
}
set slots {}
foreach group [lsort -index 1 -integer -decreasing $array_groups] {
    lappend slots [dict get $array_labels [lindex $group 0]]
}
puts "Unit array: $array_units units in [llength $array_groups] groups, with dummies 11 by 11"

# The front end's own capacitors
foreach path {xamp.xload xamp.xcf xamp.xcinj} {
    if {![info exists capacitor($path)]} {error "the schematic has no $path"}
    set record $capacitor($path)
    if {[dict get $record m] != 1} {error "$path: m is not drawn"}
    set size($path) [list [dict get $record w] [dict get $record l]]
}
capacitor_cell $unit(mim) $unit(mim)
foreach path {xamp.xload xamp.xcf xamp.xcinj} {capacitor_cell {*}$size($path)}

# Floor: the unit array from the origin, the front end's capacitors right of it. CF and Cinj sit
# along the top, their bottom plates joined as the input, 1.4 um apart so that their top plates
# keep TM1.b. The load hangs under them, and the amplifier output leaves below the load, away from
# the input's trunk, which comes down under the load's vss plate. Metal5 encloses a MIM by 0.6 um
# (MIM.c), keeps 0.21 um to other Metal5 (M5.b), and a TopVia1 island is 0.82 um square.
set array_origin {0 0}
set array_size [expr {10 * $unit(pitch) + $unit(plate)}]
set front_x [expr {$array_size + 0.21}]
lassign $size(xamp.xload) load_w load_l
lassign $size(xamp.xcf) cf_w cf_l
lassign $size(xamp.xcinj) inj_w inj_l
set load_x [expr {$front_x + 0.6 + $load_w / 2}]
set cf_x [expr {$front_x + 0.6 + $cf_w / 2}]
set inj_x [expr {$cf_x + $cf_w / 2 + 1.4 + $inj_w / 2}]
set plate_x [expr {$inj_x + $inj_w / 2 + 0.6 + 0.21 + 0.41}]
lassign [unit_centre $array_origin 0 1] column1
lassign [unit_centre $array_origin 0 2] column2
lassign [unit_centre $array_origin 0 9] column9
set inner [list [expr {$column2 - 1.0}] [expr {$column9 + 1.0}]]
set full [dict create \
    node [list [list [expr {$column1 - 0.3}] [expr {$column1 + 0.3}] $column1]] \
    in [list [list [expr {$cf_x - 1.2}] [expr {$inj_x + 1.0}]]] \
    amp [list [list [expr {$load_x - $load_w / 2 + 1.0}] [expr {$load_x + $load_w / 2 - 1.0}]]] \
    xamp.plate [list [list [expr {$plate_x - 0.15}] [expr {$plate_x + 0.15}] $plate_x]] \
    vss [list [list 1.0 [expr {$array_size - 1.0}]] [list [expr {$front_x + 0.5}] [expr {$front_x + $load_w + 0.7}]]]]
foreach net $slots {dict set full $net [list [list {*}$inner "" bottom]]}

# Draw the core

set rows {}
foreach row $floorplan {
    set specs {}
    foreach entry $row {
        if {[lindex $entry 0] in {at tap}} {
            lappend specs $entry
        } elseif {[string index $entry 0] eq "@"} {
            lappend specs $use_item([string range $entry 1 end])
        } else {
            lappend specs [list device $entry]
        }
    }
    lappend rows $specs
}

# Every transistor and resistor must be placed once
set placed_paths {}
foreach row $floorplan {
    foreach entry $row {
        if {[string index $entry 0] eq "@"} {
            set index [lsearch -exact $uses [string range $entry 1 end]]
            foreach {role path} [lindex $uses [expr {$index + 2}]] {lappend placed_paths $path}
        } elseif {[lindex $entry 0] ni {at tap}} {
            lappend placed_paths $entry
        }
    }
}
foreach path [concat [array names device] [array names resistor]] {
    if {[llength [lsearch -all -exact $placed_paths $path]] != 1} {
        error "$path is placed [llength [lsearch -all -exact $placed_paths $path]] times"
    }
}

# Route the transistors, the trunks that the capacitors reach among them
set core [route_block pixel_core $rows [dict create classes $classes full $full]]
set drawn [dict get $core drawn]
lassign [dict get $core frame] - - core_x2 core_top
set top [expr {max($core_top, $array_size + 0.3)}]

# Put the node drop in the lowest row of the array above the node's lowest track
set node_ys {}
dict for {key y} [dict get $core track_y] {
    if {[lindex $key 1] eq "node"} {lappend node_ys $y}
}
set drop [expr {int(ceil(([tcl::mathfunc::min {*}$node_ys] - [lindex [unit_centre $array_origin 0 0] 1]) / $unit(pitch))) - 1}]
set drop [expr {min(max($drop, 1), 7)}]
set pattern [array_pattern $array_groups $drop]
foreach line [check_centroids $pattern] {puts "  $line"}
set trunk_x [dict create]
dict for {net list} $drawn {dict set trunk_x $net [lindex $list 0 0]}
foreach net [dict keys $full] {
    puts [format "  trunk of %s at x %s" $net [lmap trunk [dict get $drawn $net] {format %.2f [lindex $trunk 0]}]]
}
puts "  node drop in row $drop of the inner array"

# Draw the unit array over the rows
puts "Drawing the unit array"
set reach [draw_array $array_origin $pattern $array_labels $slots $trunk_x [dict get $trunk_x node] \
    [lindex [dict get $drawn vss] 0 0]]

# Draw CF and Cinj at the top right, the load under them
puts "Drawing the front end's capacitors"
set cf_y [expr {$top - 0.6 - $cf_l / 2}]
set inj_y $cf_y
set load_y [expr {$cf_y - $cf_l / 2 - 0.6 - 0.21 - 0.6 - $load_l / 2}]
set amp_y [expr {$load_y - $load_l / 2 - 0.6 - 0.21 - 0.41}]
place_capacitor [capacitor_cell $load_w $load_l] $load_x $load_y xload
place_capacitor [capacitor_cell $cf_w $cf_l] $cf_x $cf_y xcf
place_capacitor [capacitor_cell $inj_w $inj_l] $inj_x $inj_y xcinj
set bridge [expr {min($cf_l, $inj_l) / 2 + 0.6}]
paint_box m5 $cf_x [expr {$cf_y - $bridge}] $inj_x [expr {$cf_y + $bridge}]
paint_box m6 [expr {$cf_x - 0.82}] $cf_y [expr {$cf_x + 0.82}] $load_y
set amp_x [dict get $trunk_x amp]
paint_box m6 [expr {$amp_x - 0.82}] $load_y [expr {$amp_x + 0.82}] [expr {$amp_y - 0.63}]
top_down $amp_x $amp_y
dict lappend reach amp $amp_y
set plate_x [dict get $trunk_x xamp.plate]
paint_box m6 $inj_x [expr {$inj_y - 0.82}] [expr {$plate_x + 0.63}] [expr {$inj_y + 0.82}]
top_down $plate_x $inj_y
dict lappend reach xamp.plate $inj_y
plate_down [dict get $trunk_x in] $cf_y
dict lappend reach in $cf_y
lassign [dict get $drawn vss] ring_trunk load_trunk
plate_down [lindex $load_trunk 0] $load_y
plate_down [lindex $ring_trunk 0] [lindex [unit_centre $array_origin 10 0] 1]

# Lengthen the trunks to what they reach above
dict for {net ys} $reach {
    lassign [lindex [dict get $drawn $net] 0] x y1 y2
    if {$net eq "vss"} continue
    set y1 [expr {min($y1, [tcl::mathfunc::min {*}$ys] - 0.145)}]
    set y2 [expr {max($y2, [tcl::mathfunc::max {*}$ys] + 0.145)}]
    paint_box m3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    dict set drawn $net [list [list $x $y1 $y2] {*}[lrange [dict get $drawn $net] 1 end]]
}
lassign $ring_trunk x y1 y2
set ys [concat [dict get $reach vss] [list $y1 $y2 [lindex [unit_centre $array_origin 10 0] 1]]]
paint_box m3 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.145}] [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
lassign $load_trunk x y1 y2
paint_box m3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$load_y + 0.145}]

# Label the ports on their trunks, or on a pad of their own when nothing reaches them
puts "Labelling the ports"
set index 0
set alone 0
foreach port $ports {
    incr index
    if {[dict exists $drawn $port]} {
        lassign [lindex [dict get $drawn $port] 0] x y1 y2
        port_label $port m3 $x [expr {($y1 + $y2) / 2}] $index
    } elseif {[dict exists $core tracks $port]} {
        lassign [lindex [dict get $core tracks $port] 0] x1 x2 y
        port_label $port m2 [expr {($x1 + $x2) / 2}] $y $index
    } else {
        set x [expr {0.5 + 0.8 * $alone}]
        incr alone
        paint_centre m4 $x [expr {$top - 0.5}] 0.4 0.4
        port_label $port m4 $x [expr {$top - 0.5}] $index
        puts "  $port has no device, so its label sits on a pad alone"
    }
}

puts [format "Pixel core: %.2f um by %.2f um" [expr {max($core_x2, $front_x + $load_w + 1.2, $plate_x + 0.63)}] $top]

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
