# Layout of rtrim, the beta-multiplier resistor with its 6-bit rhigh trim

namespace eval rtrim {
    variable grid 0.005
    variable resistor_spacing 0.48
    variable track_pitch 0.9
    variable wire 0.4
    variable ports {ra vss trimb0 trimb1 trimb2 trimb3 trimb4 trimb5}
}

proc rtrim::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rtrim::rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Square via with its two metal pads
proc rtrim::via {cut x y} {
    variable wire
    set metals [dict get {via1 {m1 m2} via2 {m2 m3}} $cut]
    set pad [expr {$wire / 2.0}]
    foreach metal $metals {
        rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $cut [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc rtrim::vertical {layer x y1 y2} {
    variable wire
    set half [expr {$wire / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc rtrim::horizontal {layer y x1 x2} {
    variable wire
    set half [expr {$wire / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# Generator cell with its bounding box centred on (x, y), returned as {instance x1 y1 x2 y2}
proc rtrim::place {device parameters name x y {orient 0}} {
    box values 0 0 0 0
    set instance [magic::gencell_create $device sg13g2 $parameters $orient]
    select cell $instance
    identify $name
    lassign [box values] x1 y1 x2 y2
    set left [snap [expr {$x - ($x2 - $x1) / 2.0}]]
    set bottom [snap [expr {$y - ($y2 - $y1) / 2.0}]]
    move to ${left}um ${bottom}um
    select cell $name
    set placed [box values]
    select clear
    return [list $name {*}$placed]
}

proc rtrim::pin {name layer x1 y1 x2 y2 index} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Resistor and switch data from the schematic, checked against the drawn topology
proc rtrim::read_netlist {path} {
    set devices [netlist_devices $path rtrim]
    set fixed {}
    set units [dict create]
    set switches [dict create]
    dict for {name device} $devices {
        if {[regexp {^xr0_(\d+)$} $name -> index]} {
            lappend fixed [list $index $device]
        } elseif {[regexp {^xru(\d+)_(\d+)$} $name -> bit index]} {
            dict set units $bit $index $device
        } elseif {[regexp {^xs(\d+)$} $name -> bit]} {
            dict set switches $bit $device
        } else {
            error "rtrim: $name in $path is not a fixed resistor, trim unit or switch"
        }
    }
    set fixed [lmap entry [lsort -integer -index 0 $fixed] {lindex $entry 1}]
    if {[llength $fixed] == 0} {
        error "rtrim: no fixed resistors XR0_* in $path"
    }
    set bits [lsort -integer -decreasing [dict keys $switches]]
    if {[lsort -integer -decreasing [dict keys $units]] ne $bits} {
        error "rtrim: trim bits and switches XS* differ in $path"
    }

    # Fixed chain from ra
    set node ra
    foreach device $fixed {
        lassign [dict get $device nodes] first second
        if {$first ne $node || [dict get $device b] != 0 || [dict get $device model] ni {rhigh rppd}} {
            error "rtrim: fixed chain in $path is not a series of straight rhigh or rppd strips from ra"
        }
        set node $second
    }

    # Bits in series below it, each shorted by its switch
    set chain {}
    set unit ""
    set taps [list $node]
    foreach bit $bits {
        set switch [dict get $switches $bit]
        lassign [dict get $switch nodes] drain gate source bulk
        if {[dict get $switch model] ne "sg13_hv_nmos" || $drain ne $node || $gate ne "trimb$bit" || $bulk ne "vss"} {
            error "rtrim: switch XS$bit in $path does not short bit $bit from $node under trimb$bit"
        }
        set members [dict get $units $bit]
        foreach index [lsort -integer [dict keys $members]] {
            set device [dict get $members $index]
            lassign [dict get $device nodes] first second
            set size [list [dict get $device model] [dict get $device w] [dict get $device l]]
            if {$unit eq ""} {
                set unit $size
            }
            if {$first ne $node || $size ne $unit || [dict get $device b] != 0} {
                error "rtrim: unit XRU${bit}_$index in $path breaks the chain of equal straight units"
            }
            set node $second
            lappend chain $bit
        }
        if {$source ne $node} {
            error "rtrim: switch XS$bit in $path does not end at the last unit of bit $bit"
        }
        lappend taps $node
    }
    if {$node ne "vss"} {
        error "rtrim: the trim chain in $path does not end at vss"
    }
    return [dict create fixed $fixed unit $unit chain $chain bits $bits taps $taps switches $switches]
}

# Draws the cell rtrim from the schematic and returns to the caller's edit cell
proc draw_rtrim {} {
    set design [rtrim::read_netlist $rtrim::netlist]
    set caller [cellname list window]
    set caller_units [units]
    set caller_box [box values]
    try {
        units microns
        rtrim::draw $design
    } finally {
        select clear
        load $caller
        units {*}$caller_units
        if {[llength $caller_box] == 4} {
            box values {*}$caller_box
        }
    }
    return rtrim
}

proc rtrim::draw {design} {
    variable resistor_spacing
    variable track_pitch
    variable wire
    variable ports
    lassign [dict get $design unit] unit_model unit_width unit_length
    set chain [dict get $design chain]
    set bits [dict get $design bits]
    set taps [dict get $design taps]
    set count [llength $chain]

    if {[cellname list exists rtrim] eq "0"} {
        cellname create rtrim
        load rtrim
    } else {
        load rtrim
        foreach instance [cellname list childinst rtrim] {
            select cell $instance
            delete
        }
        select top cell
        erase *
        erase labels
        select clear
    }

    set head 0.15
    set pad 0.145
    set resistor {bar 0 guard 0 vias 0 doports 0 snake 0 m 1}

    # Trim row, one dummy at each end
    set strips [expr {$count + 2}]
    lassign [rtrim::place $unit_model [dict merge $resistor [list w $unit_width l $unit_length nx $strips]] \
                 trim_row 0 0] - row_left row_bottom row_right row_top
    set pitch [expr {($row_right - $row_left - $unit_width) / ($strips - 1)}]
    set x0 [expr {$row_left + $unit_width / 2.0}]
    set x_last [expr {$x0 + ($strips - 1) * $pitch}]
    set bottom [expr {$row_bottom + $head}]
    set top [expr {$row_top - $head}]
    set across [expr {$unit_width / 2.0 - 0.02}]
    foreach x [list $x0 $x_last] {
        rtrim::rect m1 [expr {$x - $across}] [expr {$bottom - $pad}] [expr {$x + $across}] [expr {$top + $pad}]
    }

    # Serpentine chain (unit n in strip n + 1, upward when n is even)
    set stubs [dict create]
    dict lappend stubs [lindex $taps 0] [expr {$x0 + $pitch}]
    dict lappend stubs vss $x0 $x_last
    set tap 1
    for {set node 1} {$node <= $count} {incr node} {
        set y [expr {($node - 1) % 2 == 0 ? $top : $bottom}]
        set x [expr {$x0 + $node * $pitch}]
        rtrim::rect m1 [expr {$x - $across}] [expr {$y - $pad}] [expr {$x + $pitch + $across}] [expr {$y + $pad}]
        if {$node < $count && [lindex $chain $node] != [lindex $chain [expr {$node - 1}]]} {
            if {$y != $bottom} {
                error "draw_rtrim: the tap after unit $node lands on a top head; every bit but the last needs an even count"
            }
            dict lappend stubs [lindex $taps $tap] [expr {$x + $pitch / 2.0}]
            incr tap
        }
    }

    # Fixed stack above, one dummy at each end, strips lying along x
    set fixed [dict get $design fixed]
    set groups {}
    foreach device [list [lindex $fixed 0] {*}$fixed [lindex $fixed end]] {
        set size [list [dict get $device model] [dict get $device w] [dict get $device l]]
        if {[llength $groups] && [lindex $groups end 0] eq $size} {
            lset groups end 1 [expr {[lindex $groups end 1] + 1}]
        } else {
            lappend groups [list $size 1]
        }
    }
    set base [expr {$row_top + 1.6}]
    set rows {}
    foreach group [lreverse $groups] {
        lassign $group size number
        lassign $size model width length
        set height [expr {($number - 1) * ($width + $resistor_spacing) + $width}]
        lassign [rtrim::place $model [dict merge $resistor [list w $width l $length nx $number]] \
                     fixed_[llength $rows] [expr {$row_left + ($length + 0.86) / 2.0}] \
                     [expr {$base + $height / 2.0}] 90] - left low right high
        set step [expr {$number > 1 ? ($high - $low - $width) / ($number - 1) : 0}]
        for {set index 0} {$index < $number} {incr index} {
            lappend rows [list [expr {$low + $width / 2.0 + $index * $step}] \
                              [expr {$left + $head}] [expr {$right - $head}] [expr {$width / 2.0 - 0.02}]]
        }
        set base [expr {$high + 1.2}]
    }
    set rows [lsort -real -decreasing -index 0 $rows]
    set spine_left [expr {$row_left - 1.2}]
    set fixed_right [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 2}]]
    set spine_right [expr {max($row_right, $fixed_right + $head) + 1.2}]

    # Fixed dummies shorted and tied to the right vss spine
    foreach row [list [lindex $rows 0] [lindex $rows end]] {
        lassign $row y left right across_fixed
        rtrim::rect m1 [expr {$left - $pad}] [expr {$y - $across_fixed}] [expr {$right + $pad}] [expr {$y + $across_fixed}]
        rtrim::horizontal m1 $y $right $spine_right
        rtrim::via via1 $spine_right $y
    }
    rtrim::horizontal m1 $top $x_last $spine_right
    rtrim::via via1 $spine_right $top
    rtrim::vertical m2 $spine_right $top [lindex $rows 0 0]

    # Fixed serpentine from ra, ending on the left where its end drops to the channel
    set active [lrange $rows 1 end-1]
    set number [llength $active]
    set side [expr {$number % 2 == 0 ? "left" : "right"}]
    lassign [lindex $active 0] y left right
    if {$side eq "left"} {
        set ra_x [expr {$spine_left - 0.4}]
        rtrim::horizontal m1 $y $left $ra_x
    } else {
        set ra_x [expr {$spine_right + 1.2}]
        rtrim::horizontal m1 $y $right $ra_x
    }
    rtrim::pin ra m1 [expr {$ra_x - 0.2}] [expr {$y - 0.2}] [expr {$ra_x + 0.2}] [expr {$y + 0.2}] 1
    for {set index 1} {$index < $number} {incr index} {
        set side [expr {$side eq "left" ? "right" : "left"}]
        lassign [lindex $active [expr {$index - 1}]] upper_y upper_left upper_right upper_across
        lassign [lindex $active $index] lower_y lower_left lower_right lower_across
        set xs [expr {$side eq "left" ? [list $upper_left $lower_left] : [list $upper_right $lower_right]}]
        rtrim::rect m1 [expr {[tcl::mathfunc::min {*}$xs] - $pad}] [expr {$lower_y - $lower_across}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $pad}] [expr {$upper_y + $upper_across}]
    }
    lassign [lindex $active end] fixed_end_y left
    rtrim::horizontal m1 $fixed_end_y $left $spine_left
    rtrim::via via1 $spine_left $fixed_end_y

    # Channel tracks under the row, one a node
    set tracks [dict create]
    set track_y [expr {$row_bottom - 1.0}]
    foreach node $taps {
        dict set tracks $node $track_y
        set track_y [expr {$track_y - $track_pitch}]
    }
    set switch_top [expr {$track_y - 1.2}]

    # Switches below, bit 0 on the right
    set points [dict create]
    set gates {}
    set cursor [expr {$x0 + $count * $pitch}]
    set switch_right ""
    set switch_bottom $switch_top
    foreach bit [lreverse $bits] {
        set switch [dict get [dict get $design switches] $bit]
        set fingers [dict get $switch ng]
        set length [dict get $switch l]
        set parameters [list w [expr {[dict get $switch w] / $fingers}] l $length nf $fingers m 1 \
                            topc 0 botc 1 guard 0 doports 0 conn_gates 0 viagate 0]
        lassign [rtrim::place sg13_hv_nmos $parameters switch$bit 0 0] - left low right high
        set width [expr {$right - $left}]
        set height [expr {$high - $low}]
        set left [expr {$cursor - $width}]
        set low [expr {$switch_top - $height}]
        select cell switch$bit
        move to [rtrim::snap $left]um [rtrim::snap $low]um
        select clear
        if {$switch_right eq ""} {
            set switch_right $cursor
        }
        set cursor [expr {$left - 1.8}]
        set switch_bottom [expr {min($switch_bottom, $low)}]
        set xc [expr {$left + $width / 2.0}]
        set via_y [expr {$switch_top - 0.18 + 0.45}]
        set finger_pitch [expr {$length + 2 * [dict get $sg13g2::ruleset gate_to_diffcont]}]
        set drain [lindex $taps [lsearch $bits $bit]]
        set source [lindex $taps [expr {[lsearch $bits $bit] + 1}]]
        for {set finger 0} {$finger <= $fingers} {incr finger} {
            set x [expr {$xc + ($finger - $fingers / 2.0) * $finger_pitch}]
            rtrim::rect m2 [expr {$x - $wire / 2.0}] [expr {$switch_top - 0.7}] [expr {$x + $wire / 2.0}] [expr {$via_y + $wire / 2.0}]
            rtrim::via via2 $x $via_y
            dict lappend points [expr {$finger % 2 == 0 ? $drain : $source}] [list $x $via_y]
        }

        # Gate contacts joined in metal1, clear of the source and drain strips
        set first_gate [expr {$xc - ($fingers - 1) / 2.0 * $finger_pitch}]
        rtrim::rect m1 [expr {$first_gate - 0.215}] [expr {$low + 0.045}] \
            [expr {2 * $xc - $first_gate + 0.215}] [expr {$low + 0.255}]
        rtrim::rect m1 [expr {$xc - 0.15}] [expr {$low - 0.5}] [expr {$xc + 0.15}] [expr {$low + 0.2}]
        rtrim::via via1 $xc [expr {$low - 0.5}]
        lappend gates [list $bit $xc $low]
    }
    set switch_left [expr {$cursor + 1.8}]

    # Substrate tie under the switches, to vss in metal3
    set tie_y [expr {$switch_bottom - 1.2}]
    set tie_x [expr {$switch_right + 1.2}]
    rtrim::rect psd [expr {$switch_left - 1.0}] [expr {$tie_y - 0.3}] [expr {$tie_x + 0.5}] [expr {$tie_y + 0.3}]
    rtrim::rect psc [expr {$switch_left - 0.85}] [expr {$tie_y - 0.15}] [expr {$tie_x + 0.35}] [expr {$tie_y + 0.15}]
    rtrim::rect m1 [expr {$switch_left - 0.91}] [expr {$tie_y - 0.21}] [expr {$tie_x + 0.41}] [expr {$tie_y + 0.21}]
    rtrim::via via1 $tie_x $tie_y
    rtrim::via via2 $tie_x $tie_y
    dict lappend points vss [list $tie_x $tie_y]

    # Gate pins at the bottom edge
    set pin_y [expr {$tie_y - 1.2}]
    foreach gate $gates {
        lassign $gate bit x low
        rtrim::vertical m2 $x [expr {$pin_y - 0.2}] [expr {$low - 0.5}]
        rtrim::pin trimb$bit m2 [expr {$x - 0.2}] [expr {$pin_y - 0.4}] [expr {$x + 0.2}] $pin_y \
            [expr {[lsearch -exact $ports trimb$bit] + 1}]
    }

    # Metal1 stubs from the row and metal3 stubs from below onto the tracks
    set spans [dict create]
    dict for {node xs} $stubs {
        set y [dict get $tracks $node]
        foreach x $xs {
            rtrim::vertical m1 $x $bottom $y
            rtrim::via via1 $x $y
            dict lappend spans $node $x
        }
    }
    dict for {node list} $points {
        set y [dict get $tracks $node]
        foreach point $list {
            lassign $point x low_y
            rtrim::vertical m3 $x $low_y $y
            rtrim::via via2 $x $y
            dict lappend spans $node $x
        }
    }
    set first [lindex $taps 0]
    rtrim::vertical m2 $spine_left $fixed_end_y [dict get $tracks $first]
    dict lappend spans $first $spine_left
    dict for {node xs} $spans {
        rtrim::horizontal m2 [dict get $tracks $node] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    set vss_y [dict get $tracks vss]
    set vss_x [tcl::mathfunc::max {*}[dict get $spans vss]]
    rtrim::pin vss m2 [expr {$vss_x - 0.2}] [expr {$vss_y - 0.2}] [expr {$vss_x + 0.2}] [expr {$vss_y + 0.2}] 2
}

set rtrim::netlist [file join [file dirname [file dirname [file normalize [info script]]]] cir rtrim.sp]
if {[info commands netlist_devices] eq ""} {
    source [file join [file dirname [file normalize [info script]]] netlist.tcl]
}
