# Layout of vdd_sense, the 25/29 supply divider with its enable at the foot

source [file join [file dirname [file normalize [info script]]] draw.tcl]

set netlist [file join $root cir vdd_sense.sp]
set devices [netlist_devices $netlist vdd_sense]

# String units in order from the foot, all of one size
set units {}
for {set index 1} {[dict exists $devices xr$index]} {incr index} {
    lappend units [dict get $devices xr$index]
}
set count [llength $units]
set unit [lindex $units 0]
set unit_width [dict get $unit w]
set unit_length [dict get $unit l]
foreach device $units {
    if {[dict get $device w] != $unit_width || [dict get $device l] != $unit_length || [dict get $device b] != 0} {
        error "vdd_sense: the string units differ in size"
    }
}
set switch [dict get $devices xmen]

proc draw_sense {} {
    global count unit_width unit_length switch wire

    cellname create vdd_sense
    load vdd_sense
    units microns
    box values 0 0 0 0

    # one row of upright strips, a shorted dummy at each end
    set strips [expr {$count + 2}]
    set row [magic::gencell_makecell sg13g2::rhigh w $unit_width l $unit_length nx $strips \
                 bar 0 guard 0 vias 0 doports 0 snake 0 m 1]
    getcell $row child 0 0 parent 0 0
    set pitch [expr {$unit_width + 0.48}]
    set x0 [expr {-($strips - 1) * $pitch / 2.0}]
    set head [expr {$unit_length / 2.0 + 0.28}]
    set pad 0.145
    set across [expr {$unit_width / 2.0 - 0.02}]

    # serpentine: node k joins strips k and k + 1, on the top heads when k is odd
    for {set node 1} {$node < $count} {incr node} {
        set y [expr {$node % 2 ? $head : -$head}]
        set x [expr {$x0 + $node * $pitch}]
        rect m1 [expr {$x - $across}] [expr {$y - $pad}] [expr {$x + $pitch + $across}] [expr {$y + $pad}]
    }

    # dummies shorted along their length and tied to a vss line under the row
    set vss_y [expr {-$head - 1.2}]
    set x_last [expr {$x0 + ($strips - 1) * $pitch}]
    foreach x [list $x0 $x_last] {
        rect m1 [expr {$x - $across}] [expr {-$head - $pad}] [expr {$x + $across}] [expr {$head + $pad}]
        rect m1 [expr {$x - $across}] $vss_y [expr {$x + $across}] [expr {-$head}]
        rect m1 [expr {$x - $wire / 2.0}] [expr {$vss_y - $wire / 2.0}] [expr {$x + $wire / 2.0}] [expr {-$head}]
        square via1 $x $vss_y
    }
    rect m2 [expr {$x0 - $wire / 2.0}] [expr {$vss_y - $wire / 2.0}] [expr {$x_last + $wire / 2.0}] [expr {$vss_y + $wire / 2.0}]

    # supply on the last unit's top head, sense from the link after unit 25
    set top_y [expr {$head + 1.2}]
    set vdd_x [expr {$x0 + $count * $pitch}]
    rect m1 [expr {$vdd_x - $wire / 2.0}] $head [expr {$vdd_x + $wire / 2.0}] $top_y
    pin_label vdd metal1 $vdd_x $top_y
    set sense_x [expr {$x0 + 25.5 * $pitch}]
    rect m1 [expr {$sense_x - $wire / 2.0}] $head [expr {$sense_x + $wire / 2.0}] $top_y
    pin_label sense metal1 $sense_x $top_y

    # enable under the first unit, drain straight up to its foot in metal1
    set w [dict get $switch w]
    set l [dict get $switch l]
    set fet [magic::gencell_makecell sg13g2::sg13_hv_nmos w $w l $l nf 1 m 1 topc 0 botc 1 guard 0 \
                 viasrc 100 viadrn 0 viagate 100]
    set spread [expr {($l + 0.38) / 2.0}]
    set foot_x [expr {$x0 + $pitch}]
    set fet_x [expr {$foot_x + $spread}]
    set fet_y [expr {$vss_y - 1.0 - $w / 2.0}]
    box values 0 0 0 0
    getcell $fet child 0 0 parent [um $fet_x] [um $fet_y]
    rect m1 [expr {$foot_x - 0.13}] $fet_y [expr {$foot_x + 0.13}] [expr {-$head}]
    rect m1 [expr {$foot_x - $across}] [expr {-$head - $pad}] [expr {$foot_x + $across}] [expr {-$head + $pad}]

    # source up to the vss line, and a substrate tie beside it
    set source_x [expr {$fet_x + $spread}]
    rect m2 [expr {$source_x - $wire / 2.0}] $fet_y [expr {$source_x + $wire / 2.0}] $vss_y
    set tie_x [expr {$source_x + 1.0}]
    set half [expr {$w / 2.0}]
    rect hvpsd [expr {$tie_x - 0.15}] [expr {$fet_y - $half}] [expr {$tie_x + 0.15}] [expr {$fet_y + $half}]
    rect hvpsc [expr {$tie_x - 0.08}] [expr {$fet_y - $half + 0.07}] [expr {$tie_x + 0.08}] [expr {$fet_y + $half - 0.07}]
    rect m1 $source_x [expr {$fet_y - $wire / 2.0}] [expr {$tie_x + 0.15}] [expr {$fet_y + $wire / 2.0}]
    rect m1 [expr {$tie_x - 0.15}] [expr {$fet_y - $half}] [expr {$tie_x + 0.15}] [expr {$fet_y + $half}]
    pin_label vss metal2 $source_x $vss_y

    # gate down to its pin
    set gate_y [expr {$fet_y - $half - 0.22}]
    set enc_y [expr {$gate_y - 1.0}]
    rect m2 [expr {$fet_x - $wire / 2.0}] $enc_y [expr {$fet_x + $wire / 2.0}] $gate_y
    pin_label enc metal2 $fet_x $enc_y
}

write_block vdd_sense draw_sense
