# Namret core layout: bias and reference array devices, trim array and top cell

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout netlist.tcl]

# wires and clearances (um)
set wire 0.3
set pitch 0.8
set clearance 0.4
set tap_gap 0.4
set unit_gap 0.6
set finger_max 10.0
set well_margin 1.0
set block_gap 2.0

set metals {metal1 metal2 metal3 metal4}
set vias {via1 via2 via3}

# On the 5 nm grid
proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format %.3fum [snap $value]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Square of wire width centred on a point
proc square {layer x y} {
    set half [expr {$::wire / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin_label {text layer x y} {
    square $layer $x $y
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# Vias from one metal to another at a point. The metals between get pads of
# their minimum area, which a bare via square is under.
proc drop {x y from to} {
    set first [lsearch $::metals $from]
    set last [lsearch $::metals $to]
    if {$first < 0 || $last < 0} {
        error "drop: no via stack from $from to $to"
    }
    set low [expr {min($first, $last)}]
    set high [expr {max($first, $last)}]
    for {set level $low} {$level < $high} {incr level} {
        square [lindex $::vias $level] $x $y
        if {$level > $low} {
            rect [lindex $::metals $level] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    square $to $x $y
}

# Port names of one .subckt, continuation lines joined
proc subckt_ports {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        set words [string tolower [string trim [lindex [split $line "\$"] 0]]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
            return [lsearch -all -inline -not [lrange $words 2 end] *=*]
        }
    }
    error "subckt_ports: no .subckt $name in $path"
}

proc core_blocks {} {
    return [netlist_devices $::root/cir/namret_core.sp namret_core]
}

# Core nets on the trim array's ports, in its port order
proc trim_nets {} {
    dict for {instance block} [core_blocks] {
        if {[dict get $block model] eq "rtrim"} {
            return [dict get $block nodes]
        }
    }
    error "trim_nets: namret_core has no rtrim"
}

# Devices of the given models in every core block but the trim array, on the core's nets.
# Keys are block/device (bmref/xm1), and inner nets become instance.net.
proc core_devices {{models {sg13_hv_nmos sg13_hv_pmos}}} {
    set devices [dict create]
    dict for {instance block} [core_blocks] {
        set model [dict get $block model]
        if {$model eq "rtrim"} {
            continue
        }
        set path $::root/cir/$model.sp
        set map [dict create]
        foreach port [subckt_ports $path $model] net [dict get $block nodes] {
            dict set map $port $net
        }
        dict for {name device} [netlist_devices $path $model] {
            set kind [dict get $device model]
            if {$kind ni {sg13_hv_nmos sg13_hv_pmos rhigh}} {
                error "core_devices: $model $name is a $kind, neither an sg13_hv MOS nor a rhigh"
            }
            if {$kind ni $models} {
                continue
            }
            set nets {}
            foreach node [dict get $device nodes] {
                lappend nets [expr {[dict exists $map $node] ? [dict get $map $node] : "$instance.$node"}]
            }
            dict set device nodes $nets
            dict set devices $model/$name $device
        }
    }
    return $devices
}

# The core blocks' rhigh resistors as one series chain of equal straight strips, in netlist order.
# Returns {size {model w l} nets {first ... last}}.
proc resistor_chain {} {
    set nets {}
    set size ""
    dict for {key device} [core_devices rhigh] {
        lassign [dict get $device nodes] first second
        set this [list rhigh [dict get $device w] [dict get $device l]]
        if {$size eq ""} {
            set size $this
            lappend nets $first
        }
        if {$first ne [lindex $nets end] || $this ne $size || [dict get $device b] != 0} {
            error "resistor_chain: $key breaks the series chain of equal straight rhigh strips"
        }
        lappend nets $second
    }
    if {$size eq ""} {
        error "resistor_chain: no rhigh in the core blocks"
    }
    return [dict create size $size nets $nets]
}

# Nets of the MOS part that leave it: core ports and the trim array's nets
proc bias_ports {devices} {
    set used {}
    dict for {key device} $devices {
        lappend used {*}[dict get $device nodes]
    }
    set ports {}
    foreach net [lsort -unique [concat [subckt_ports $::root/cir/namret_core.sp namret_core] [trim_nets]]] {
        if {$net in $used} {
            lappend ports $net
        }
    }
    return $ports
}

# Generated device cell with its outline and terminals, relative to its origin
proc unit_cell {model w l} {
    global unit_cells
    set key "$model $w $l"
    if {![info exists unit_cells($key)]} {
        set name [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 m 1 botc 0]
        load $name
        select top cell
        set cell [dict create name $name bbox [box values]]
        foreach terminal {D G S} {
            findlabel $terminal
            dict set cell $terminal [lrange [box values] 0 1]
        }
        set unit_cells($key) $cell
    }
    return $unit_cells($key)
}

# Each finger of the devices that match a pattern, as a unit with its own cell and nets.
# Fingers wider than finger_max are split further, so that a wide device keeps its row low.
proc units_of {devices pattern} {
    set units {}
    foreach key [lsort -dictionary [dict keys $devices $pattern]] {
        set device [dict get $devices $key]
        lassign [dict get $device nodes] drain gate source bulk
        set w [dict get $device w]
        set ng [dict get $device ng]
        set fingers [expr {$ng * int(ceil($w / $ng / $::finger_max - 1e-9))}]
        set width [format %.2f [expr {$w / $fingers}]]
        set cell [unit_cell [dict get $device model] $width [dict get $device l]]
        for {set finger 0} {$finger < $fingers} {incr finger} {
            lappend units [dict create key $key cell $cell d $drain g $gate s $source rail $bulk]
        }
    }
    return $units
}

proc halves {units} {
    set middle [expr {[llength $units] / 2}]
    return [list [lrange $units 0 $middle-1] [lrange $units $middle end]]
}

# A dummy copies its neighbour, with every terminal on the bulk rail
proc with_dummies {units} {
    set row [list [lindex $units 0] {*}$units [lindex $units end]]
    foreach end {0 end} {
        set rail [dict get [lindex $row $end] rail]
        lset row $end [dict merge [lindex $row $end] [dict create key dummy d $rail g $rail s $rail]]
    }
    return $row
}

proc unit_width {unit} {
    lassign [dict get $unit cell bbox] x0 y0 x1 y1
    return [expr {$x1 - $x0 + $::unit_gap}]
}

proc row_width {units} {
    set width 0
    foreach unit $units {
        set width [expr {$width + [unit_width $unit]}]
    }
    return $width
}

# Units in rows of at most width. A unit stays with the one before it when both are
# fingers of one device or share a net other than a rail or a core port (a level
# branch), and each such group goes into the first row with room for it.
proc pack {units width} {
    set outside [subckt_ports $::root/cir/namret_core.sp namret_core]
    set groups {}
    set previous {}
    set previous_key ""
    foreach unit $units {
        set nets [lmap terminal {d g s} {dict get $unit $terminal}]
        set joined [expr {[dict get $unit key] eq $previous_key}]
        foreach net $nets {
            if {$net in $previous && $net ne [dict get $unit rail] && $net ni $outside} {
                set joined 1
            }
        }
        if {$joined} {
            lset groups end end+1 $unit
        } else {
            lappend groups [list $unit]
        }
        set previous $nets
        set previous_key [dict get $unit key]
    }

    set rows {}
    foreach group $groups {
        set placed 0
        for {set index 0} {$index < [llength $rows]} {incr index} {
            if {[row_width [lindex $rows $index]] + [row_width $group] <= $width} {
                lset rows $index [concat [lindex $rows $index] $group]
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend rows $group
        }
    }
    return $rows
}

# Mirror row from the outside in. Every device needs an even number of fingers.
set mirror_devices {refarray/xm24 bmref/xm1 bmref/xm26 bmref/xm2}
set centroid_tolerance 0.05

# Centre of each mirror device's fingers, printed, and an error where M1's and M2's differ
proc check_centroids {centres} {
    foreach key $::mirror_devices {
        if {![dict exists $centres $key]} {
            error "check_centroids: $key has no finger in the mirror row"
        }
        set xs [lmap point [dict get $centres $key] {lindex $point 0}]
        set ys [lmap point [dict get $centres $key] {lindex $point 1}]
        set count [llength $xs]
        set centroid($key) [list [expr {[tcl::mathop::+ {*}$xs] / $count}] [expr {[tcl::mathop::+ {*}$ys] / $count}]]
        puts [format "centroid %-14s x %8.3f um  y %8.3f um  (%d fingers)" $key {*}$centroid($key) $count]
    }
    lassign $centroid(bmref/xm1) x1 y1
    lassign $centroid(bmref/xm2) x2 y2
    set distance [expr {hypot($x1 - $x2, $y1 - $y2)}]
    puts [format "centroid M1 to M2: %.3f um" $distance]
    if {$distance > $::centroid_tolerance} {
        error [format "check_centroids: M1 and M2 centroids %.3f um apart, over %.2f um" $distance $::centroid_tolerance]
    }
}

# Rows from the top: the matched PMOS mirror, the cascodes and other PMOS,
# the matched NMOS pair and the other NMOS. Returns {rows pmos_row_count}.
proc bias_rows {devices width} {
    # mirror in common centroid: the left half, then the same fingers in reverse
    set left {}
    set right {}
    foreach key $::mirror_devices {
        set units [units_of $devices $key]
        if {[llength $units] % 2} {
            error "bias_rows: $key has [llength $units] fingers, and the mirror row needs an even number"
        }
        lassign [halves $units] first second
        lappend left {*}$first
        set right [concat $second $right]
    }
    set mirror [concat $left $right]

    # pair 1:4 with M7 between the M8 units
    lassign [halves [units_of $devices bmref/xm8*]] m8_left m8_right
    set pair [concat $m8_left [units_of $devices bmref/xm7] $m8_right]
    set cascode [concat [units_of $devices bmref/xm3] [units_of $devices bmref/xm4]]

    set placed [lmap unit [concat $mirror $pair $cascode] {dict get $unit key}]
    set other_pmos {}
    set other_nmos {}
    foreach key [dict keys $devices] {
        if {$key in $placed} {
            continue
        }
        if {[dict get $devices $key model] eq "sg13_hv_pmos"} {
            lappend other_pmos {*}[units_of $devices $key]
        } else {
            lappend other_nmos {*}[units_of $devices $key]
        }
    }

    set mirror [with_dummies $mirror]
    set pair [with_dummies $pair]
    set width [expr {max($width, [row_width $mirror], [row_width $pair])}]
    set pmos_rows [concat [list $mirror] [pack [concat $cascode $other_pmos] $width]]
    set nmos_rows [concat [list $pair] [pack $other_nmos $width]]
    return [list [concat $pmos_rows $nmos_rows] [llength $pmos_rows]]
}

# Cell namret_bias: every MOS device of the core in rows, gates up, drains and sources down.
# A channel of M3 tracks lies above each row (upper half: drains, sources and tie of the row
# above; lower half: gates of the row below), M2 stubs reach the tracks, and M4 spines on
# the right join a net's tracks. Each port's spine ends at the top edge, and the spines of
# the nets in exits, inner nets too, at the bottom edge. Width is the cell's target width.
# Returns {pins {net {layer x y}} exits {net {layer x y}} box {x0 y0 x1 y1}}.
proc draw_bias {width exits} {
    global wire pitch clearance tap_gap unit_gap well_margin

    set devices [core_devices]
    set ports [bias_ports $devices]
    set nets [lsort -unique [concat {*}[lmap device [dict values $devices] {dict get $device nodes}]]]
    set spine_field [expr {[llength $nets] * $pitch + $well_margin + 1.0}]
    lassign [bias_rows $devices [expr {$width - $spine_field}]] rows pmos_count
    set count [llength $rows]

    cellname create namret_bias
    load namret_bias
    box values 0 0 0 0

    # tracks of each channel; channel k lies above row k
    for {set index 0} {$index <= $count} {incr index} {
        set tracks($index,upper) {}
        set tracks($index,lower) {}
    }
    for {set index 0} {$index < $count} {incr index} {
        set below [expr {$index + 1}]
        foreach unit [lindex $rows $index] {
            lappend tracks($index,lower) [dict get $unit g]
            lappend tracks($below,upper) [dict get $unit d] [dict get $unit s]
        }
        lappend tracks($below,upper) [dict get [lindex $rows $index 0] rail]
    }

    # channels and rows from the top down
    set y 0.0
    set right 0.0
    set well_right 0.0
    set tap_left [expr {-2.0 * $wire - $tap_gap}]
    set stubs {}
    set centres [dict create]
    for {set index 0} {$index <= $count} {incr index} {
        set y [expr {$y - $clearance - $wire / 2.0}]
        foreach half {upper lower} {
            foreach net [lsort -unique $tracks($index,$half)] {
                set track_y($index,$half,$net) $y
                set y [expr {$y - $pitch}]
            }
        }
        set y [expr {$y + $pitch - $wire / 2.0 - $clearance}]
        if {$index == $count} {
            break
        }

        # devices, aligned on their diffusion centres
        set row [lindex $rows $index]
        set top [tcl::mathfunc::max {*}[lmap unit $row {lindex [dict get $unit cell bbox] 3}]]
        set bottom [tcl::mathfunc::min {*}[lmap unit $row {lindex [dict get $unit cell bbox] 1}]]
        set origin_y [expr {$y - $top}]
        set x 0.0
        foreach unit $row {
            lassign [dict get $unit cell bbox] x0 y0 x1 y1
            set origin_x [expr {$x - $x0}]
            box values 0 0 0 0
            getcell [dict get $unit cell name] child 0 0 parent [um $origin_x] [um $origin_y]
            if {$index == 0 && [dict get $unit key] ne "dummy"} {
                dict lappend centres [dict get $unit key] \
                    [list [expr {[snap $origin_x] + ($x0 + $x1) / 2.0}] [expr {[snap $origin_y] + ($y0 + $y1) / 2.0}]]
            }
            foreach terminal {d g s} {
                lassign [dict get $unit cell [string toupper $terminal]] tx ty
                set tx [expr {$origin_x + $tx}]
                set ty [expr {$origin_y + $ty}]
                if {$terminal eq "g"} {
                    lappend stubs [list $index lower [dict get $unit g] $tx $ty]
                } else {
                    # a narrow device's contact alone is under the Metal1 minimum area
                    rect m1 [expr {$tx - $wire / 2.0}] [expr {$ty - 0.5}] [expr {$tx + $wire / 2.0}] $ty
                    lappend stubs [list [expr {$index + 1}] upper [dict get $unit $terminal] $tx $ty]
                }
            }
            set x [expr {$x + $x1 - $x0 + $unit_gap}]
        }
        set x [expr {$x - $unit_gap}]
        set right [expr {max($right, $x)}]
        if {$index < $pmos_count} {
            set well_right [expr {max($well_right, $x)}]
        }

        # substrate or well tie under the row, on its rail
        set tap_y [expr {$origin_y + $bottom - $tap_gap - $wire / 2.0}]
        if {$index < $pmos_count} {
            set diffusion hvnsd
            set contact hvnsc
        } else {
            set diffusion hvpsd
            set contact hvpsc
        }
        rect $diffusion $tap_left [expr {$tap_y - 0.15}] $x [expr {$tap_y + 0.15}]
        rect $contact [expr {$tap_left + 0.07}] [expr {$tap_y - 0.08}] [expr {$x - 0.07}] [expr {$tap_y + 0.08}]
        rect m1 $tap_left [expr {$tap_y - 0.15}] $x [expr {$tap_y + 0.15}]
        square via1 [expr {$tap_left + $wire / 2.0}] $tap_y
        set rail [dict get [lindex $row 0] rail]
        lappend stubs [list [expr {$index + 1}] upper $rail [expr {$tap_left + $wire / 2.0}] $tap_y]
        if {$index == 0} {
            set well_top [expr {$origin_y + $top}]
        }
        if {$index == $pmos_count - 1} {
            set well_bottom [expr {$tap_y - $wire / 2.0 - $well_margin}]
        }
        set y [expr {$tap_y - $wire / 2.0}]
    }
    check_centroids $centres
    set bottom_edge [expr {$y - $clearance}]
    rect nwell [expr {$tap_left - $well_margin}] $well_top [expr {$well_right + $well_margin}] $well_bottom

    # stubs down or up to their tracks
    foreach item $stubs {
        lassign $item channel half net x y
        set level $track_y($channel,$half,$net)
        rect m2 [expr {$x - $wire / 2.0}] $y [expr {$x + $wire / 2.0}] \
            [expr {$level + ($half eq "upper" ? -1 : 1) * $wire / 2.0}]
        square via2 $x $level
        lappend reach($channel,$half,$net) $x
    }

    # spines: inner nets with several tracks or an exit, then every port
    foreach key [array names reach] {
        lappend tracks_of([lindex [split $key ,] 2]) $key
    }
    set order {}
    foreach net [lsort -dictionary [array names tracks_of]] {
        if {$net ni $ports && ([llength $tracks_of($net)] > 1 || $net in $exits)} {
            lappend order $net
        }
    }
    set spine_x [expr {$right + $well_margin + 1.0}]
    foreach net [concat $order $ports] {
        if {![info exists tracks_of($net)]} {
            error "draw_bias: port $net reaches no device"
        }
        set spine($net) $spine_x
        set spine_x [expr {$spine_x + $pitch}]
    }

    # tracks
    foreach key [lsort -dictionary [array names reach]] {
        lassign [split $key ,] channel half net
        set level $track_y($key)
        set xs [lsort -real $reach($key)]
        set x0 [expr {[lindex $xs 0] - $wire / 2.0}]
        set x1 [expr {max([lindex $xs end] + $wire / 2.0, $x0 + 1.0)}]
        if {[info exists spine($net)]} {
            set x1 [expr {$spine($net) + $wire / 2.0}]
            square via3 $spine($net) $level
            lappend spine_ys($net) $level
        }
        rect m3 $x0 [expr {$level - $wire / 2.0}] $x1 [expr {$level + $wire / 2.0}]
    }

    # spines and pins
    set top_edge 0.5
    set pins [dict create]
    set ends [dict create]
    foreach net [array names spine] {
        set x $spine($net)
        set low [expr {[tcl::mathfunc::min {*}$spine_ys($net)] - $wire / 2.0}]
        set high [expr {[tcl::mathfunc::max {*}$spine_ys($net)] + $wire / 2.0}]
        if {$net in $ports} {
            set high $top_edge
            dict set pins $net [list metal4 $x [expr {$top_edge - $wire / 2.0}]]
            pin_label $net metal4 $x [expr {$top_edge - $wire / 2.0}]
        }
        if {$net in $exits} {
            set low $bottom_edge
            dict set ends $net [list metal4 $x [expr {$bottom_edge + $wire / 2.0}]]
        }
        rect m4 [expr {$x - $wire / 2.0}] $low [expr {$x + $wire / 2.0}] $high
    }
    return [dict create pins $pins exits $ends box [list $tap_left $bottom_edge $spine_x $top_edge]]
}

# Label of each name in a cell: name -> {layer x y landing}, at the label's centre.
# Where the pin already has a via up within 0.6 um of its label, the point is that via
# and landing is the metal above it, so that a stack from above lines up with the via
# instead of placing a second, offset cut. Leaves the cell loaded.
proc cell_pins {cell names} {
    load $cell
    box values 0 0 0 0
    set pins [dict create]
    foreach name $names {
        if {[catch {findlabel $name}]} {
            error "cell_pins: $cell has no label $name"
        }
        lassign [box values] x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2.0}]
        set y [expr {($y0 + $y1) / 2.0}]
        select area label
        set layer [lindex [what -list] 1 0 1]
        select clear
        set level [lsearch $::metals $layer]
        if {$level < 0} {
            error "cell_pins: the label $name of $cell is on $layer, not on metal1 to metal4"
        }
        set landing $layer
        set via [lindex $::vias $level]
        if {$via ne ""} {
            box values [um [expr {$x - 0.6}]] [um [expr {$y - 0.6}]] [um [expr {$x + 0.6}]] [um [expr {$y + 0.6}]]
            select area $via
            if {[lindex [what -list] 0] ne ""} {
                box values {*}[lmap value [select bbox] {um $value}]
                select clear
                select chunk $via
                lassign [select bbox] vx0 vy0 vx1 vy1
                if {$vx1 - $vx0 < 0.45 && $vy1 - $vy0 < 0.45} {
                    set x [expr {($vx0 + $vx1) / 2.0}]
                    set y [expr {($vy0 + $vy1) / 2.0}]
                    set landing [lindex $::metals $level+1]
                }
            }
            select clear
        }
        dict set pins $name [list $layer $x $y $landing]
    }
    return $pins
}

# Cell namret_rchain: the resistor chain as one row of upright rhigh strips, drawn like the trim
# units, with a shorted dummy at each end. The chain starts up its first strip and snakes on.
# Returns {ends {net {x y}} tie {x y} bottom Y box {x0 y0 x1 y1}}: the Metal1 points of the two
# end nets off the strips' ends, the Metal2 point of the dummies under the row, and the row's
# lower edge.
proc draw_chain {chain} {
    global wire

    lassign [dict get $chain size] model width length
    set nets [dict get $chain nets]
    set count [expr {[llength $nets] - 1}]
    set strips [expr {$count + 2}]

    cellname create namret_rchain
    load namret_rchain
    lassign [rtrim::place $model [list w $width l $length nx $strips bar 0 guard 0 vias 0 doports 0 snake 0 m 1] \
                 chain_row 0 0] - row_left row_bottom row_right row_top
    set pitch [expr {($row_right - $row_left - $width) / ($strips - 1)}]
    set x0 [expr {$row_left + $width / 2.0}]
    set x_last [expr {$x0 + ($strips - 1) * $pitch}]
    set head 0.15
    set pad 0.145
    set bottom [expr {$row_bottom + $head}]
    set top [expr {$row_top - $head}]
    set across [expr {$width / 2.0 - 0.02}]
    set below [expr {$bottom - 1.0}]
    set strap [expr {$below - 1.0}]

    # series links, alternately on the top and bottom heads
    for {set node 1} {$node < $count} {incr node} {
        set y [expr {$node % 2 ? $top : $bottom}]
        set x [expr {$x0 + $node * $pitch}]
        rect m1 [expr {$x - $across}] [expr {$y - $pad}] [expr {$x + $pitch + $across}] [expr {$y + $pad}]
    }

    # end stubs away from the row
    set ends [dict create]
    foreach node [list 0 $count] {
        set x [expr {$x0 + max($node, 1) * $pitch}]
        if {$node % 2} {
            rect m1 [expr {$x - $wire / 2.0}] $top [expr {$x + $wire / 2.0}] [expr {$top + 1.0}]
            dict set ends [lindex $nets $node] [list $x [expr {$top + 1.0}]]
        } else {
            rect m1 [expr {$x - $wire / 2.0}] $below [expr {$x + $wire / 2.0}] $bottom
            dict set ends [lindex $nets $node] [list $x $below]
        }
    }

    # dummies shorted and joined under the row
    foreach x [list $x0 $x_last] {
        rect m1 [expr {$x - $across}] [expr {$bottom - $pad}] [expr {$x + $across}] [expr {$top + $pad}]
        rect m1 [expr {$x - $wire / 2.0}] $below [expr {$x + $wire / 2.0}] $bottom
        square via1 $x $below
        rect m2 [expr {$x - $wire / 2.0}] $strap [expr {$x + $wire / 2.0}] $below
    }
    rect m2 [expr {$x0 - $wire / 2.0}] [expr {$strap - $wire / 2.0}] [expr {$x_last + $wire / 2.0}] [expr {$strap + $wire / 2.0}]

    select top cell
    set box [box values]
    select clear
    return [dict create ends $ends tie [list $x0 $strap] bottom $row_bottom box $box]
}

# Top cell: the trim array under the bias part, the resistor chain right of both with its strips
# level with the trim units, and the nets they share running between them
proc draw_core {} {
    global wire pitch block_gap root

    cellname create namret_core
    load namret_core
    draw_rtrim
    set trim_ports [subckt_ports $root/cir/rtrim.sp rtrim]
    set trim_pins [cell_pins rtrim $trim_ports]
    select top cell
    lassign [box values] trim_x0 trim_y0 trim_x1 trim_y1
    select cell trim_row
    set units_bottom [lindex [box values] 1]
    select clear

    set chain [draw_chain [resistor_chain]]
    set chain_ends [dict get $chain ends]
    set bias [draw_bias [expr {$trim_x1 - $trim_x0}] [concat [trim_nets] [dict keys $chain_ends]]]
    lassign [dict get $bias box] bias_x0 bias_y0 bias_x1 bias_y1

    load namret_core
    box values 0 0 0 0
    getcell namret_bias child 0 0 parent 0 0
    set levels [llength [dict keys [dict get $bias exits]]]
    set trim_x [expr {$bias_x0 - $trim_x0}]
    set trim_y [expr {$bias_y0 - 2.0 * $block_gap - $levels * $pitch - $trim_y1}]
    box values 0 0 0 0
    getcell rtrim child 0 0 parent [um $trim_x] [um $trim_y]
    lassign [dict get $chain box] chain_x0
    set chain_x [expr {max($bias_x1, $trim_x + $trim_x1) + $block_gap - $chain_x0}]
    set chain_y [expr {$trim_y + $units_bottom - [dict get $chain bottom]}]
    box values 0 0 0 0
    getcell namret_rchain child 0 0 parent [um $chain_x] [um $chain_y]

    # pins of the shared nets: the trim array's, then the chain's ends
    set targets {}
    foreach port $trim_ports net [trim_nets] {
        lassign [dict get $trim_pins $port] layer x y landing
        lappend targets [list $net $layer [expr {$x + $trim_x}] [expr {$y + $trim_y}] $landing]
    }
    dict for {net end} $chain_ends {
        if {![dict exists $bias exits $net]} {
            error "draw_core: the chain's end $net reaches no MOS device"
        }
        lassign $end x y
        lappend targets [list $net metal1 [expr {$x + $chain_x}] [expr {$y + $chain_y}] metal1]
    }

    # shared nets: down from the bias part, across, and down or up to the pin
    set level [expr {$bias_y0 - $block_gap}]
    foreach target $targets {
        lassign $target net layer x y landing
        if {[dict exists $bias exits $net]} {
            lassign [dict get $bias exits $net] - exit_x exit_y
            rect m4 [expr {$exit_x - $wire / 2.0}] $exit_y [expr {$exit_x + $wire / 2.0}] $level
            drop $exit_x $level metal4 metal3
            # at least 0.6 um of metal3 where the two ends nearly line up, for its minimum area
            set middle [expr {($exit_x + $x) / 2.0}]
            set half [expr {max(abs($exit_x - $x) / 2.0, 0.3)}]
            rect m3 [expr {$middle - $half}] [expr {$level - $wire / 2.0}] [expr {$middle + $half}] [expr {$level + $wire / 2.0}]
            drop $x $level metal3 metal4
            rect m4 [expr {$x - $wire / 2.0}] $level [expr {$x + $wire / 2.0}] $y
            drop $x $y metal4 $landing
            set level [expr {$level - $pitch}]
        } else {
            set pins($net) [list $layer $x $y]
        }
    }

    # chain dummies to the trim array's vss pin in Metal2
    lassign [dict get $trim_pins vss] - vss_x vss_y
    set vss_x [expr {$vss_x + $trim_x}]
    set vss_y [expr {$vss_y + $trim_y}]
    lassign [dict get $chain tie] tie_x tie_y
    set tie_x [expr {$tie_x + $chain_x}]
    set tie_y [expr {$tie_y + $chain_y}]
    rect m2 $vss_x [expr {$vss_y - $wire / 2.0}] [expr {$tie_x + $wire / 2.0}] [expr {$vss_y + $wire / 2.0}]
    rect m2 [expr {$tie_x - $wire / 2.0}] $vss_y [expr {$tie_x + $wire / 2.0}] $tie_y

    # every core port labelled in this cell
    dict for {net pin} [dict get $bias pins] {
        set pins($net) $pin
    }
    foreach net [subckt_ports $root/cir/namret_core.sp namret_core] {
        if {![info exists pins($net)]} {
            error "draw_core: port $net reaches neither part"
        }
        pin_label $net {*}$pins($net)
    }
}

# the MOS part alone, for its own checks: set bias_only before sourcing this file
if {[info exists bias_only]} {
    draw_bias 0 {}
    return
}
if {[catch {
    source [file join $root layout rtrim.tcl]
    draw_core
    file mkdir [file join $root build layout]
    load namret_core
    gds write [file join $root build layout namret_core_magic.gds]
} problem]} {
    puts stderr "namret_core.tcl: $problem"
    exit 1
}
quit -noprompt
