# Namret core: bias, reference array and trim array, placed and wired by hand

source [file join [file dirname [file normalize [info script]]] draw.tcl]

set devices [dict create]
foreach block {bmref refarray rtrim} {
    dict for {name device} [netlist_devices $root/cir/$block.sp $block] {
        dict set devices $block/$name $device
    }
}

proc size {key field} {
    regsub {^dummy/} $key "" key
    return [dict get $::devices $key $field]
}

# spacings (um)
set contact_pitch 0.38
set diffusion_gap 0.5
set track_pitch 0.55

set cells [dict create]
set items {}
set terminals {}
set rails {}
set fingers [dict create]
set rows [dict create]

proc mos_cell {model w l nf gate_side conn} {
    set key [list $model $w $l $nf $gate_side $conn]
    if {![dict exists $::cells $key]} {
        set top [expr {$gate_side > 0}]
        dict set ::cells $key [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf m 1 \
            topc $top botc [expr {!$top}] guard 0 doports 0 conn_gates $conn viasrc 0 viadrn 0 viagate 0]
    }
    return [dict get $::cells $key]
}

proc resistor_cell {model w l nx} {
    set key [list $model $w $l $nx]
    if {![dict exists $::cells $key]} {
        dict set ::cells $key [magic::gencell_makecell sg13g2::$model w $w l $l nx $nx \
            bar 0 guard 0 vias 0 doports 0 snake 0 m 1]
    }
    return [dict get $::cells $key]
}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

# Terminal on Metal2 from y0 to y1 at x, joined to its net's track in a row band
proc terminal {net x y0 y1 {band ""}} {
    lappend ::terminals [list $net $x $y0 $y1 $band]
}

# MOS row item: one generator cell of nf fingers. columns holds nf + 1 nets from left to right,
# gates nf nets; a leading "abut" shares the previous item's last column.
proc item {key nf columns gates args} {
    lappend ::items [list $key $nf $columns $gates {*}$args]
}

# Lays out the pending items as one row from x = 0. The gate-side diffusion edge is at edge, with
# gates above it for side 1 and below it for side -1. Returns {width tallest}.
proc mos_row {name edge side rail} {
    global items contact_pitch diffusion_gap
    set previous_right ""
    set tallest 0
    foreach entry $items {
        lassign $entry key nf columns gates
        set options [lrange $entry 4 end]
        set abut [expr {[lindex $options 0] eq "abut"}]
        if {$abut} {
            set options [lrange $options 1 end]
        }
        set model [size $key model]
        set l [size $key l]
        set w [expr {[size $key w] / ([dict exists $options split] ? [dict get $options split] : 1)}]
        set conn [expr {[llength [lsort -unique $gates]] == 1 && $nf > 1}]
        set cell [mos_cell $model $w $l $nf $side $conn]
        # the generator draws L rounded up to 10 nm (2.855 um as 2.86 um), and its fingers follow
        set pitch [expr {ceil($l * 100 - 1e-6) / 100.0 + $contact_pitch}]
        set half [expr {$nf * $pitch / 2.0}]
        if {$abut && $previous_right ne ""} {
            set centre [expr {$previous_right + $half}]
        } elseif {$previous_right eq ""} {
            set centre [expr {$half + 0.15}]
        } else {
            set centre [expr {$previous_right + 0.3 + $diffusion_gap + $half}]
        }
        set centre [snap $centre]
        set origin_y [expr {$edge - $side * $w / 2.0 + $side * 0.095}]
        place $cell $centre $origin_y
        set tallest [expr {max($tallest, $w)}]

        # columns: rails down to the tie, the rest onto tracks
        set near $edge
        set far [expr {$edge - $side * $w}]
        for {set column 0} {$column <= $nf} {incr column} {
            set cx [expr {$centre + ($column - $nf / 2.0) * $pitch}]
            set net [lindex $columns $column]
            if {$net eq $rail || [string match dummy* $key]} {
                lappend ::rails [list $cx [expr {$far + $side * 0.2}] $name]
            } else {
                set inner [expr {$near - $side * 0.07}]
                set outer [expr {$far + $side * 0.07}]
                if {$w < 0.6} {
                    # a narrow column alone is under the Metal1 minimum area
                    set outer [expr {$far - $side * 0.45}]
                    rect metal1 [expr {$cx - 0.15}] $inner [expr {$cx + 0.15}] $outer
                }
                terminal $net $cx [expr {min($inner, $outer)}] [expr {max($inner, $outer)}] $name/diffusion
            }
        }

        # gates
        for {set finger 0} {$finger < $nf} {incr finger} {
            set gx [expr {$centre + ($finger + 0.5 - $nf / 2.0) * $pitch}]
            set net [lindex $gates $finger]
            set owner $key
            if {[dict exists $options owners]} {
                set owner [lindex [dict get $options owners] $finger]
            }
            dict lappend ::fingers $owner [list $gx [expr {$edge - $side * $w / 2.0}]]
            if {[string match dummy* $key]} {
                # dummy gate tied across to its outer column
                set cx [expr {$centre + ($finger + ($abut ? 1 : 0) - $nf / 2.0) * $pitch}]
                rect metal1 [expr {$cx - 0.15}] [expr {$edge - $side * 0.2}] [expr {$cx + 0.15}] [expr {$edge + $side * 0.325}]
                rect metal1 $gx [expr {$edge + $side * 0.115}] $cx [expr {$edge + $side * 0.325}]
                continue
            }
            if {$conn && $finger > 0} {
                continue
            }
            set via_y [expr {$edge + $side * 0.35}]
            rect metal1 [expr {$gx - 0.15}] [expr {$via_y - 0.15}] [expr {$gx + 0.15}] [expr {$via_y + 0.15}]
            terminal $net $gx $via_y $via_y $name/gate
        }
        set previous_right [expr {$centre + $half}]
    }
    set items {}
    return [list [expr {$previous_right + 0.15}] $tallest]
}

# Substrate or well tie strip on the rail, from x0 to x1 at y
proc tie {kind x0 x1 y} {
    if {$kind eq "n"} {
        set diffusion hvnsd
        set contact hvnsc
    } else {
        set diffusion hvpsd
        set contact hvpsc
    }
    rect $diffusion $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect $contact [expr {$x0 + 0.07}] [expr {$y - 0.08}] [expr {$x1 - 0.07}] [expr {$y + 0.08}]
    rect metal1 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

proc rails_to {row edge y {dx 0}} {
    foreach entry $::rails {
        lassign $entry x from name
        set x [expr {$x + $dx}]
        set from [expr {$from + $edge}]
        if {$name eq $row} {
            rect metal1 [expr {$x - 0.15}] [expr {min($from, $y)}] [expr {$x + 0.15}] [expr {max($from, $y)}]
        }
    }
}

# Row cell NAME from the pending items
proc mos_row_cell {name side rail} {
    cellname create row_$name
    load row_$name
    lassign [mos_row $name 0 $side $rail] width tallest
    dict set ::rows $name [dict create side $side width $width tallest $tallest]
}

# Resistor strips upright in a row, linked head to head into one chain with a shorted dummy at
# each end. nets holds the chain's net before each unit and after the last; a net at a bit
# boundary (not "-") is tapped. Every unit keeps its own strip and heads.
proc trim_row {name key nets} {
    cellname create row_$name
    load row_$name
    set w [size $key w]
    set l [size $key l]
    set units [expr {[llength $nets] - 1}]
    set strips [expr {$units + 2}]
    place [resistor_cell rhigh $w $l $strips] 0 0
    set pitch [expr {$w + 0.48}]
    set head [expr {$l / 2.0 + 0.28}]
    set across [expr {$w / 2.0 - 0.02}]
    set first [expr {-($strips - 1) * $pitch / 2.0}]

    # dummies shorted, to vss under the row
    foreach strip [list 0 [expr {$strips - 1}]] {
        set x [expr {$first + $strip * $pitch}]
        rect metal1 [expr {$x - $across}] [expr {-$head - 0.145}] [expr {$x + $across}] [expr {$head + 0.145}]
        terminal vss $x [expr {-$head}] [expr {-$head}] $name/below
    }

    # chain: unit k in strip k + 1, upward when k is even
    set drawn {}
    for {set node 0} {$node <= $units} {incr node} {
        set net [lindex $nets $node]
        set y [expr {$node % 2 ? $head : -$head}]
        set x [expr {$first + ($node + 1) * $pitch}]
        if {$node > 0 && $node < $units} {
            set x [expr {$x - $pitch}]
            rect metal1 [expr {$x - $across}] [expr {$y - 0.145}] [expr {$x + $pitch + $across}] [expr {$y + 0.145}]
            set x [expr {$x + $pitch / 2.0}]
        } elseif {$node == $units} {
            set x [expr {$x - $pitch}]
        }
        if {$net ne "-"} {
            terminal $net $x $y $y $name/[expr {$y > 0 ? "above" : "below"}]
            lappend drawn [list $net $node]
        }
    }
    dict set ::rows $name [dict create width [expr {$strips * $pitch}] head $head taps $drawn strip_length $l]
}

# Long strips lying along x, stacked at their pitch, a shorted dummy above and below.
# Both ends of the chain are at the left.
proc strip_block {name keys} {
    cellname create row_$name
    load row_$name
    set key [lindex $keys 0]
    set w [size $key w]
    set l [size $key l]
    set model [size $key model]
    set count [llength $keys]
    if {$count % 2} {
        error "strip_block: $name needs an even number of strips to end at the left"
    }
    set strips [expr {$count + 2}]
    place [resistor_cell $model $w $l $strips] 0 0 90
    set pitch [expr {$w + 0.48}]
    set head [expr {$l / 2.0 + 0.28}]
    set across [expr {$w / 2.0 - 0.02}]
    set top [expr {($strips - 1) * $pitch / 2.0}]
    set nets [list [lindex [size $key nodes] 0]]
    foreach key $keys {
        if {[lindex [size $key nodes] 0] ne [lindex $nets end] || [size $key l] != $l || [size $key w] != $w} {
            error "strip_block: $key breaks the chain of equal strips in $name"
        }
        lappend nets [lindex [size $key nodes] 1]
    }
    foreach strip [list 0 [expr {$strips - 1}]] {
        set y [expr {$top - $strip * $pitch}]
        rect metal1 [expr {-$head - 0.145}] [expr {$y - $across}] [expr {$head + 0.145}] [expr {$y + $across}]
        terminal vss [expr {-$head}] $y $y $name/strip$strip
    }
    for {set node 1} {$node < $count} {incr node} {
        set x [expr {$node % 2 ? $head : -$head}]
        set y [expr {$top - $node * $pitch}]
        rect metal1 [expr {$x - 0.145}] [expr {$y - $pitch - $across}] [expr {$x + 0.145}] [expr {$y + $across}]
    }
    foreach node [list 0 $count] strip [list 1 $count] {
        set y [expr {$top - $strip * $pitch}]
        terminal [lindex $nets $node] [expr {-$head}] $y $y $name/strip$strip
    }
    dict set ::rows $name [dict create width [expr {2 * $head + 0.3}] height [expr {$strips * $pitch}] \
        left [expr {-$head - 0.15}] top [expr {$top + $w / 2.0}] bottom [expr {-$top - $w / 2.0}]]
}

# Centre of each mirror device's fingers, and an error where M1's and M2's differ
proc check_centroids {} {
    foreach key {refarray/xm24 bmref/xm1 bmref/xm26 bmref/xm2} {
        set points [dict get $::fingers $key]
        set xs [lmap point $points {lindex $point 0}]
        set ys [lmap point $points {lindex $point 1}]
        set count [llength $points]
        set centroid($key) [list [expr {[tcl::mathop::+ {*}$xs] / $count}] [expr {[tcl::mathop::+ {*}$ys] / $count}]]
        puts [format "centroid %-14s x %8.3f um  y %8.3f um  (%d fingers)" $key {*}$centroid($key) $count]
    }
    lassign $centroid(bmref/xm1) x1 y1
    lassign $centroid(bmref/xm2) x2 y2
    set distance [expr {hypot($x1 - $x2, $y1 - $y2)}]
    puts [format "centroid M1 to M2: %.3f um" $distance]
    if {$distance > 0.05} {
        error [format "check_centroids: M1 and M2 centroids %.3f um apart, over 0.05 um" $distance]
    }
}

# Units and heads of each trim bit as drawn between its taps, against the binary weights.
# Each strip has two heads, and a strip longer than the unit would hold several units.
proc check_trim_units {} {
    set unit_length [size rtrim/xru0_0 l]
    set previous ""
    foreach row {trim_upper trim_lower} {
        foreach tap [dict get $::rows $row taps] {
            lassign $tap net node
            if {$previous ne "" && [lindex $previous 0] ne $net} {
                lassign $previous start_net start_node start_row
                if {$start_row eq $row} {
                    set strips [expr {$node - $start_node}]
                    set units [expr {$strips * round([dict get $::rows $row strip_length] / $unit_length)}]
                    set heads [expr {2 * $strips}]
                    regexp {t(\d+)} $start_net -> upper
                    set bit [expr {$upper - 1}]
                    set weight [expr {1 << $bit}]
                    puts [format "trim bit %d: %2d units, %2d heads (weight %2d)" $bit $units $heads $weight]
                    if {$units != $weight || $heads != 2 * $weight} {
                        error "check_trim_units: bit $bit has $units units and $heads heads, not $weight and [expr {2 * $weight}]"
                    }
                }
            }
            set previous [list $net $node $row]
        }
    }
}

# Trim chain nets of some bits, from the top: taps by name, unit joints as "-"
proc trim_nets {bits} {
    set nets {}
    foreach bit $bits {
        set keys [lsort -dictionary [dict keys $::devices rtrim/xru${bit}_*]]
        if {![llength $nets]} {
            lappend nets [lindex [size [lindex $keys 0] nodes] 0]
        }
        foreach key $keys {
            set net [lindex [size $key nodes] 1]
            lappend nets [expr {[string match u* $net] ? "-" : $net}]
        }
    }
    return $nets
}

proc draw_core {} {
    global rows terminals track track_pitch

    # mirror row in common centroid, with M1 and M2 beside the centre and M24 outside
    item dummy/refarray/xm24 1 {vdd vdd} {vdd} split 2
    item refarray/xm24 1 {vdd vref} {pb} abut split 2
    item bmref/xm26 2 {ready vdd pb} {pb pb} split 2 owners {bmref/xm26 bmref/xm1}
    item bmref/xm2 2 {cb vdd cb} {pb pb} split 2
    item bmref/xm1 2 {pb vdd ready} {pb pb} split 2 owners {bmref/xm1 bmref/xm26}
    item refarray/xm24 1 {vref vdd} {pb} split 2
    item dummy/refarray/xm24 1 {vdd vdd} {vdd} abut split 2
    mos_row_cell mirror 1 vdd

    # cascodes, kill switches, READY inverter and clamp release
    item bmref/xm3 2 {pb pc pb} {pc pc} split 2
    item bmref/xm4 2 {cb ng cb} {pc pc} split 2
    item bmref/xm25a 2 {pb vdd pc} {en en}
    item bmref/xm29 1 {readyb vdd} {ready}
    item bmref/xm35 1 {vdd hold} {ready} abut
    mos_row_cell pmos -1 vdd

    # 1:4 pair with M7 in the middle, then the running sense
    item dummy/bmref/xm7 1 {vss vss} {vss}
    item bmref/xm8a 2 {ra pc ra} {ng ng}
    item bmref/xm7 1 {ng vss} {ng}
    item bmref/xm8c 2 {ra pc ra} {ng ng}
    item dummy/bmref/xm7 1 {vss vss} {vss}
    item bmref/xm30 1 {readyb vss} {ready}
    item bmref/xm27 1 {vss ready} {ng} abut
    item bmref/xm28 2 {ready vss ng} {enb enb} abut
    mos_row_cell pair 1 vss

    # level stacks on VREF, their selects, the injector and the VREF clamp
    item refarray/xm15 2 {s0 n0 vref} {vref vref}
    item refarray/xm16 2 {vref n1 r1} {vref vref} abut
    item refarray/xm9 2 {s0 vss s1} {lvl0 lvl1}
    item refarray/xm19 2 {s2 n2 vref} {n2 vref}
    item refarray/xm20 2 {vref n3 s3} {vref n3} abut
    item refarray/xm11 2 {s2 vss s3} {lvl2 lvl3}
    item bmref/xm31 1 {pc inj} {readyb}
    item bmref/xm32 1 {inj vss} {en} abut
    item refarray/xm33 1 {vss vref} {hold} abut
    mos_row_cell levels -1 vss

    # the two 50 um pull-downs
    item bmref/xm34 1 {ready vss} {readyb}
    mos_row_cell hold_ready 1 vss
    item bmref/xm36 1 {hold vss} {ready}
    mos_row_cell hold_clamp -1 vss

    # 2.5 V stack, its select and the delay capacitor
    item refarray/xm22 2 {vref n4 s4} {vref n4}
    item refarray/xm13 1 {s4 vss} {lvl4}
    item bmref/xm37 2 {vss vss vss} {hold hold} split 2
    mos_row_cell top_level 1 vss

    # trim switches in one series stack
    set switches [lmap bit {5 4 3 2 1 0} {format rtrim/xs%d $bit}]
    set taps [list [lindex [size rtrim/xs5 nodes] 0]]
    foreach key $switches {
        lappend taps [lindex [size $key nodes] 2]
    }
    item rtrim/xs5 6 $taps [lmap key $switches {lindex [size $key nodes] 1}]
    mos_row_cell switches 1 vss

    trim_row trim_upper rtrim/xru5_0 [trim_nets 5]
    trim_row trim_lower rtrim/xru4_0 [trim_nets {4 3 2 1 0}]
    strip_block fixed [lsort -dictionary [dict keys $::devices rtrim/xr0_*]]
    strip_block r16 [lsort -dictionary [dict keys $::devices refarray/xr16*]]

    check_centroids
    check_trim_units

    cellname create namret_core
    load namret_core

    # nets with more than one terminal need wiring
    set ports [subckt_ports $::root/cir/namret_core.sp namret_core]
    foreach entry $terminals {
        dict incr count [lindex $entry 0]
    }

    # tracks of every band, relative to its row
    dict for {name row} $rows {
        foreach band {gate diffusion above below} {
            set nets($name/$band) {}
        }
    }
    foreach entry $terminals {
        lassign $entry net x y0 y1 band
        if {[dict get $count $net] > 1} {
            if {![info exists nets($band)]} {
                set nets($band) {}
            }
            if {$net ni $nets($band)} {
                lappend nets($band) $net
            }
        }
    }

    # spines: amid each net's terminals, and on the switch columns for the trim taps
    array set spine_x {
        vss 0.9 ra 5.4 ng 8.6 vref 10.0 pb 11.0 cb 12.2 pc 13.4 ready 15.0 hold 16.7 r1 17.3
        n4 18.3 s1 19.7 n2 22.9 readyb 26.5 en 30.0 n3 33.6
    }
    set left 0.2
    set switch_x [expr {$left + [dict get $rows r16 width] + 1.5}]
    foreach net [lrange $taps 0 end-1] column {0 1 2 3 4 5} {
        set spine_x($net) [expr {$switch_x + 0.15 + $column * ([size rtrim/xs5 l] + $::contact_pitch)}]
    }

    # nets of a band share a track where their spans leave a gap
    set shift [dict create switches $switch_x trim_upper [expr {[dict get $rows trim_upper width] / 2.0}] \
                   trim_lower [expr {[dict get $rows trim_lower width] / 2.0}]]
    foreach entry $terminals {
        lassign $entry net x y0 y1 band
        set row [lindex [split $band /] 0]
        if {[dict exists $shift $row]} {
            set x [expr {$x + [dict get $shift $row]}]
        }
        lappend span_xs($band,$net) $x
    }
    foreach band [array names nets] {
        set spans {}
        foreach net $nets($band) {
            set xs $span_xs($band,$net)
            if {[info exists spine_x($net)]} {
                lappend xs $spine_x($net)
            }
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x0 + 0.6)}]
            lappend spans [list $net $x0 $x1]
        }
        set ends {}
        foreach span [lsort -real -index 1 $spans] {
            lassign $span net x0 x1
            set chosen [llength $ends]
            for {set index 0} {$index < [llength $ends]} {incr index} {
                if {[lindex $ends $index] + 0.3 <= $x0} {
                    set chosen $index
                    break
                }
            }
            if {$chosen == [llength $ends]} {
                lappend ends $x1
            } else {
                lset ends $chosen $x1
            }
            set lane($band,$net) $chosen
        }
        set lanes($band) [llength $ends]
    }
    proc extent {band} {
        upvar lanes lanes
        return [expr {max(0, $lanes($band) - 1) * $::track_pitch}]
    }

    # vertical stack from the top: tiers of MOS rows around a shared tie, then the resistors
    set y 0.0
    set tiers {{mirror pmos p} {pair levels n} {hold_ready hold_clamp n} {top_level "" n}}
    foreach tier $tiers {
        lassign $tier upper lower kind
        set margin [expr {$kind eq "p" ? 0.62 : 0.27}]
        set gate_span [expr {0.85 + [extent $upper/gate] + 0.45}]
        set edge($upper) [expr {$y - $gate_span}]
        set reach [expr {max([dict get $rows $upper tallest] + $margin + 0.55, 0.45 + [extent $upper/diffusion] + 0.6)}]
        set tie_y [expr {$edge($upper) - $reach}]
        set width [dict get $rows $upper width]
        set y [expr {$tie_y - 0.65}]
        if {$lower ne ""} {
            set reach [expr {max([dict get $rows $lower tallest] + $margin + 0.55, 0.45 + [extent $lower/diffusion] + 0.6)}]
            set edge($lower) [expr {$tie_y - $reach}]
            set width [expr {max($width, [dict get $rows $lower width])}]
            set y [expr {$edge($lower) - 0.85 - [extent $lower/gate] - 0.45}]
        }
        tie [expr {$kind eq "p" ? "n" : "p"}] -0.2 [expr {$width + 0.2}] $tie_y
        if {$kind eq "n"} {
            lappend vss_ties $tie_y
        } else {
            set vdd_tie $tie_y
        }
        foreach row [list $upper $lower] {
            if {$row eq ""} {
                continue
            }
            set offset($row) [list 0 $edge($row)]
            set side [dict get $rows $row side]
            foreach net $nets($row/gate) {
                set track($row/gate,$net) [expr {$edge($row) + $side * (0.85 + $lane($row/gate,$net) * $track_pitch)}]
            }
            foreach net $nets($row/diffusion) {
                set track($row/diffusion,$net) [expr {$edge($row) - $side * (0.45 + $lane($row/diffusion,$net) * $track_pitch)}]
            }
            box values 0 0 0 0
            getcell row_$row child 0 0 parent 0 [um $edge($row)]
            rails_to $row $edge($row) $tie_y
        }
        if {$kind eq "p"} {
            set well_top [expr {$edge($upper) + 0.62}]
            set well_bottom [expr {$edge($lower) - 0.62}]
            rect nwell -0.82 $well_bottom [expr {$width + 0.82}] $well_top
        }
    }

    # trim rows
    foreach row {trim_upper trim_lower} {
        set head [dict get $rows $row head]
        set above [expr {[llength $nets($row/above)] ? $head + 0.7 + [extent $row/above] + 0.45 : $head + 0.8}]
        set below [expr {$head + 0.7 + [extent $row/below] + 0.45}]
        set centre [expr {$y - $above}]
        set offset($row) [list [expr {[dict get $rows $row width] / 2.0}] $centre]
        box values 0 0 0 0
        getcell row_$row child 0 0 parent [um [lindex $offset($row) 0]] [um $centre]
        foreach net $nets($row/above) {
            set track($row/above,$net) [expr {$centre + $head + 0.7 + $lane($row/above,$net) * $track_pitch}]
        }
        foreach net $nets($row/below) {
            set track($row/below,$net) [expr {$centre - $head - 0.7 - $lane($row/below,$net) * $track_pitch}]
        }
        set y [expr {$centre - $below}]
    }

    # long strips, their chain ends at the left, and the trim switches right of R16
    foreach row {fixed r16} {
        set block [dict get $rows $row]
        set centre [expr {$y - [dict get $block top] - 0.8}]
        set offset($row) [list [expr {$left - [dict get $block left]}] $centre]
        box values 0 0 0 0
        getcell row_$row child 0 0 parent [um [lindex $offset($row) 0]] [um $centre]
        set top_of($row) $y
        set y [expr {$centre + [dict get $block bottom] - 0.8}]
    }
    set edge(switches) [expr {$top_of(r16) - 0.85 - [extent switches/gate] - 0.45}]
    set offset(switches) [list $switch_x $edge(switches)]
    box values 0 0 0 0
    getcell row_switches child 0 0 parent [um $switch_x] [um $edge(switches)]
    foreach net $nets(switches/gate) {
        set track(switches/gate,$net) [expr {$edge(switches) + 0.85 + $lane(switches/gate,$net) * $track_pitch}]
    }
    foreach net $nets(switches/diffusion) {
        set track(switches/diffusion,$net) [expr {$edge(switches) - 0.45 - $lane(switches/diffusion,$net) * $track_pitch}]
    }
    set reach [expr {max([dict get $rows switches tallest] + 0.82, 0.45 + [extent switches/diffusion] + 0.6)}]
    set switch_tie [expr {$edge(switches) - $reach}]
    set switch_right [expr {$switch_x + [dict get $rows switches width]}]
    set vss_right [expr {$switch_right + 0.6}]
    tie p [expr {$switch_x - 0.2}] [expr {$vss_right + 0.3}] $switch_tie
    rails_to switches $edge(switches) $switch_tie $switch_x
    set y [expr {min($y, $switch_tie - 0.65)}]

    # terminals onto their tracks
    foreach entry $terminals {
        lassign $entry net x y0 y1 band
        set row [lindex [split $band /] 0]
        lassign $offset($row) dx dy
        set x [expr {$x + $dx}]
        set y0 [expr {$y0 + $dy}]
        set y1 [expr {$y1 + $dy}]
        if {[dict get $count $net] < 2} {
            # a port on one gate alone gets its pin beside the gate
            if {$net in $ports} {
                set side [dict get $rows $row side]
                drop $x $y0 metal1 metal2
                rect metal2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$y0 + $side * 0.6}]
                pin_label $net metal2 $x [expr {$y0 + $side * 0.45}]
                set pinned($net) 1
            }
            continue
        }
        if {[string match */strip* $band]} {
            set level $y0
        } else {
            set level $track($band,$net)
        }
        if {$level >= $y0 + 0.15 && $level <= $y1 - 0.15} {
            drop $x $level metal1 metal2
        } else {
            if {$y1 - $y0 < 0.3} {
                set from [expr {($y0 + $y1) / 2.0}]
            } else {
                set from [expr {$level < $y0 ? $y0 + 0.15 : $y1 - 0.15}]
            }
            drop $x $from metal1 metal2
            rect metal2 [expr {$x - 0.15}] [expr {min($from, $level)}] [expr {$x + 0.15}] [expr {max($from, $level)}]
        }
        rect metal2 [expr {$x - 0.15}] [expr {$level - 0.25}] [expr {$x + 0.15}] [expr {$level + 0.25}]
        drop $x $level metal2 metal3
        dict lappend reach_of $net [list $level $x]
    }

    # tracks, then spines down through them
    foreach net [dict keys $reach_of] {
        set levels [dict create]
        foreach point [dict get $reach_of $net] {
            dict lappend levels [lindex $point 0] [lindex $point 1]
        }
        set spine [info exists spine_x($net)]
        if {!$spine && [dict size $levels] > 1} {
            error "draw_core: $net has tracks at [dict size $levels] heights and no spine"
        }
        dict for {level xs} $levels {
            if {$spine} {
                lappend xs $spine_x($net)
            }
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x0 + 0.6)}]
            rect metal3 $x0 [expr {$level - 0.15}] $x1 [expr {$level + 0.15}]
            if {$spine} {
                drop $spine_x($net) $level metal3 metal4
            }
        }
        set top_level($net) [tcl::mathfunc::max {*}[dict keys $levels]]
        set bottom_level($net) [tcl::mathfunc::min {*}[dict keys $levels]]
        set label_x($net) [expr {[lindex [dict get $levels $top_level($net)] 0]}]
    }
    foreach tie_y $vss_ties {
        drop $spine_x(vss) $tie_y metal1 metal4
        set top_level(vss) [expr {max($top_level(vss), $tie_y)}]
        set bottom_level(vss) [expr {min($bottom_level(vss), $tie_y)}]
    }
    foreach net [array names spine_x] {
        if {[info exists top_level($net)]} {
            set x $spine_x($net)
            rect metal4 [expr {$x - 0.15}] [expr {$bottom_level($net) - 0.15}] [expr {$x + 0.15}] [expr {$top_level($net) + 0.15}]
        }
    }

    # the switch tie to the trim chain's vss end
    set end_level $track(trim_lower/above,vss)
    drop $vss_right $switch_tie metal1 metal4
    rect metal4 [expr {$vss_right - 0.15}] [expr {$switch_tie - 0.15}] [expr {$vss_right + 0.15}] [expr {$end_level + 0.15}]
    set end_x $vss_right
    foreach point [dict get $reach_of vss] {
        lassign $point level x
        if {$level == $end_level} {
            set end_x [expr {min($end_x, $x)}]
        }
    }
    rect metal3 [expr {$end_x - 0.15}] [expr {$end_level - 0.15}] [expr {$vss_right + 0.15}] [expr {$end_level + 0.15}]
    drop $vss_right $end_level metal3 metal4

    # ports
    foreach net $ports {
        if {[info exists pinned($net)]} {
            continue
        } elseif {$net eq "vdd"} {
            pin_label vdd metal1 0.15 [expr {$vdd_tie + 0.45}]
        } elseif {[info exists spine_x($net)]} {
            set x $spine_x($net)
            rect metal4 [expr {$x - 0.15}] $top_level($net) [expr {$x + 0.15}] [expr {$top_level($net) + 0.8}]
            pin_label $net metal4 $x [expr {$top_level($net) + 0.65}]
        } elseif {[info exists top_level($net)]} {
            set x $label_x($net)
            rect metal3 $x [expr {$top_level($net) - 0.15}] [expr {$x + 0.8}] [expr {$top_level($net) + 0.15}]
            pin_label $net metal3 [expr {$x + 0.65}] $top_level($net)
        } else {
            error "draw_core: port $net reaches no device"
        }
    }
}

write_block namret_core draw_core
