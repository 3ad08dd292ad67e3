# Small blocks: rows of generated fingers, Metal3 tracks in the channels between rows, Metal4 spines

set track_pitch 0.6
set cell_gap 0.6
set tap_gap 0.4
set well_margin 0.65

# Generated cell of nf abutted fingers, gates contacted on top, with the first diffusion's
# and the first gate's contact points and the finger pitch
proc finger_cell {model w l nf} {
    global finger_cells
    set key "$model $w $l $nf"
    if {![info exists finger_cells($key)]} {
        set parent [cellname list self]
        set generated [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf m 1 topc 1 botc 0 guard 0 conn_gates 0]

        # The generator's short hashed names can collide, and it then hands back the older cell.
        # Renaming each cell after its block and sizes keeps the next one apart, here and in the macro.
        set name [string map {. p} [format "%s_%s_w%g_l%g_nf%d" $parent $model $w $l $nf]]
        cellname rename $generated $name
        load $name
        select top cell
        set bbox [box values]
        select clear
        set suffix [expr {$nf > 1 ? 0 : ""}]
        findlabel D$suffix
        lassign [box values] diffusion_x diffusion_y
        findlabel G$suffix
        lassign [box values] gate_x gate_y
        set finger_cells($key) [dict create name $name bbox $bbox x $diffusion_x \
            pitch [expr {2.0 * ($gate_x - $diffusion_x)}] sd_y $diffusion_y gate_y $gate_y]
        load $parent
    }
    return $finger_cells($key)
}

# One abutted group of a row from its finger names. Each device of the schematic gives one finger
# per occurrence, turned so that neighbours share a diffusion. Fingers of one width may differ in
# length, as dummies do. Returns {model M w W rail R runs {{l diffusions gates} ...}}.
proc finger_group {devices names} {
    set fingers {}
    foreach name $names {
        set device [dict get $devices $name]
        lassign [dict get $device nodes] drain gate source bulk
        set width [expr {[dict get $device w] / [dict get $device ng]}]
        lappend fingers [list $drain $gate $source $bulk [dict get $device model] $width [dict get $device l]]
    }
    lassign [lindex $fingers 0] - - - rail model width

    set runs {}
    set right ""
    set length ""
    foreach finger $fingers next [lrange $fingers 1 end] {
        lassign $finger drain gate source bulk kind w l
        if {$kind ne $model || $w != $width || $bulk ne $rail} {
            error "finger_group: {$names} mixes widths, models or bulks"
        }
        if {$right eq ""} {
            lassign [list $drain $source] left right
            if {$next ne "" && $right ni [list [lindex $next 0] [lindex $next 2]]} {
                lassign [list $source $drain] left right
            }
        } elseif {$right eq $drain} {
            lassign [list $drain $source] left right
        } elseif {$right eq $source} {
            lassign [list $source $drain] left right
        } else {
            error "finger_group: {$names} has neighbours with no diffusion in common"
        }
        if {$l != $length} {
            lappend runs [list $l [list $left] {}]
            set length $l
        }
        lset runs end 1 end+1 $right
        lset runs end 2 end+1 $gate
    }
    return [dict create model $model w $width rail $rail runs $runs]
}

# Every finger of the schematic must be placed exactly once
proc check_fingers {devices rows} {
    set placed [dict create]
    foreach row $rows {
        foreach group $row {
            foreach name $group {
                dict incr placed $name
            }
        }
    }
    dict for {name device} $devices {
        if {[dict get $device model] ni {sg13_hv_nmos sg13_hv_pmos}} {
            continue
        }
        set count [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
        if {$count != [dict get $device ng]} {
            error "check_fingers: $name has ng=[dict get $device ng] and $count fingers in the rows"
        }
    }
}

# Rows of abutted groups from the top, PMOS rows first. Each row has a tap on its rail under it.
# Above each row lies a channel of tracks: the upper half for the diffusions and tap of the row
# above, the lower half for the gates of the row below. Nets on several tracks, and those in
# spines, are joined by Metal4 spines on the right, which reach the top edge. Ports in others are
# left to the caller. Returns {spines {net x} top Y bottom Y right X}.
proc draw_rows {cell schematic rows {spines {}} {others {}}} {
    global wire track_pitch cell_gap tap_gap well_margin

    set devices [netlist_devices $schematic $cell]
    check_fingers $devices $rows
    set ports [subckt_ports $schematic $cell]

    # groups and their channel tracks
    set count [llength $rows]
    for {set index 0} {$index <= $count} {incr index} {
        set tracks($index,upper) {}
        set tracks($index,lower) {}
    }
    set layout_rows {}
    for {set index 0} {$index < $count} {incr index} {
        set groups [lmap names [lindex $rows $index] {finger_group $devices $names}]
        set rail [dict get [lindex $groups 0] rail]
        foreach group $groups {
            foreach run [dict get $group runs] {
                lappend tracks($index,lower) {*}[lindex $run 2]
                lappend tracks([expr {$index + 1}],upper) {*}[lindex $run 1]
            }
        }
        lappend tracks([expr {$index + 1}],upper) $rail
        lappend layout_rows [dict create groups $groups rail $rail \
            pmos [expr {[dict get [lindex $groups 0] model] eq "sg13_hv_pmos"}]]
    }

    box values 0 0 0 0
    set y 0.0
    set right 0.0
    set tap_left [expr {-2.0 * $wire - $tap_gap}]
    set stubs {}
    set well_top ""
    set well_bottom ""
    set well_right 0.0
    for {set index 0} {$index <= $count} {incr index} {
        set y [expr {$y - $wire}]
        foreach half {upper lower} {
            foreach net [lsort -unique $tracks($index,$half)] {
                set track_y($index,$half,$net) $y
                set y [expr {$y - $track_pitch}]
            }
        }
        set y [expr {$y + $track_pitch - $wire}]
        if {$index == $count} {
            break
        }

        # cells aligned on their tops, gate contacts up. Runs of one group abut on a shared diffusion.
        set row [lindex $layout_rows $index]
        set placements {}
        foreach group [dict get $row groups] {
            set pieces {}
            foreach run [dict get $group runs] {
                lassign $run length diffusions gates
                lappend pieces [list [finger_cell [dict get $group model] [dict get $group w] $length [llength $gates]] \
                    $diffusions $gates]
            }
            lappend placements $pieces
        }
        set cells [lmap piece [concat {*}$placements] {lindex $piece 0}]
        set top [tcl::mathfunc::max {*}[lmap item $cells {lindex [dict get $item bbox] 3}]]
        set low [tcl::mathfunc::min {*}[lmap item $cells {lindex [dict get $item bbox] 1}]]
        set origin_y [expr {$y - $top}]
        set x 0.0
        foreach pieces $placements {
            set first ""
            foreach piece $pieces {
                lassign $piece item diffusions gates
                if {$first eq ""} {
                    set origin_x [snap [expr {$x - [lindex [dict get $item bbox] 0]}]]
                } else {
                    set origin_x [snap [expr {$first - [dict get $item x]}]]
                }
                box values 0 0 0 0
                getcell [dict get $item name] child 0 0 parent [um $origin_x] [um $origin_y]
                set pitch [dict get $item pitch]
                set at [expr {$origin_x + [dict get $item x]}]
                foreach net $diffusions {
                    lappend stubs [list [expr {$index + 1}] upper $net $at [expr {$origin_y + [dict get $item sd_y]}]]
                    set first $at
                    set at [expr {$at + $pitch}]
                }
                set at [expr {$origin_x + [dict get $item x] + $pitch / 2.0}]
                foreach net $gates {
                    lappend stubs [list $index lower $net $at [expr {$origin_y + [dict get $item gate_y]}]]
                    set at [expr {$at + $pitch}]
                }
                set x [expr {$origin_x + [lindex [dict get $item bbox] 2] + $cell_gap}]
            }
        }
        set x [expr {$x - $cell_gap}]
        set right [expr {max($right, $x)}]

        # tap under the row
        set tap_y [expr {$origin_y + $low - $tap_gap - $wire / 2.0}]
        if {[dict get $row pmos]} {
            lassign {hvnsd hvnsc} diffusion contact
        } else {
            lassign {hvpsd hvpsc} diffusion contact
        }
        rect $diffusion $tap_left [expr {$tap_y - 0.15}] $x [expr {$tap_y + 0.15}]
        rect $contact [expr {$tap_left + 0.07}] [expr {$tap_y - 0.08}] [expr {$x - 0.07}] [expr {$tap_y + 0.08}]
        rect m1 $tap_left [expr {$tap_y - 0.15}] $x [expr {$tap_y + 0.15}]
        square via1 [expr {$tap_left + $wire / 2.0}] $tap_y
        lappend stubs [list [expr {$index + 1}] upper [dict get $row rail] [expr {$tap_left + $wire / 2.0}] $tap_y]
        if {[dict get $row pmos]} {
            if {$well_top eq ""} {
                set well_top [expr {$origin_y + $top + $well_margin}]
            }
            set well_bottom [expr {$tap_y - $wire / 2.0 - $well_margin}]
            set well_right [expr {max($well_right, $x)}]
        }
        set y [expr {$tap_y - $wire / 2.0}]
    }
    set bottom_edge $y
    if {$well_top ne ""} {
        rect nwell [expr {$tap_left - $well_margin}] $well_top [expr {$well_right + $well_margin}] $well_bottom
    }

    # stubs to their tracks, up from gates and down from diffusions
    foreach item $stubs {
        lassign $item channel half net x from
        set level $track_y($channel,$half,$net)
        set end [expr {$level + ($half eq "upper" ? -1 : 1) * $wire / 2.0}]
        rect m2 [expr {$x - $wire / 2.0}] $from [expr {$x + $wire / 2.0}] $end
        square via2 $x $level
        lappend reach($channel,$half,$net) $x
    }

    # spines
    foreach key [array names reach] {
        lappend tracks_of([lindex [split $key ,] 2]) $key
    }
    set spine_x [expr {$right + $track_pitch}]
    set spine_of [dict create]
    foreach net [lsort -dictionary [array names tracks_of]] {
        if {[llength $tracks_of($net)] > 1 || $net in $spines} {
            dict set spine_of $net $spine_x
            set spine_x [expr {$spine_x + $track_pitch}]
        }
    }
    foreach net $spines {
        if {![dict exists $spine_of $net]} {
            error "draw_rows: $net reaches no device"
        }
    }

    # tracks, then spines
    foreach key [lsort -dictionary [array names reach]] {
        set net [lindex [split $key ,] 2]
        set level $track_y($key)
        set xs [lsort -real $reach($key)]
        set x0 [expr {[lindex $xs 0] - $wire / 2.0}]
        set x1 [expr {max([lindex $xs end] + $wire / 2.0, $x0 + 1.0)}]
        if {[dict exists $spine_of $net]} {
            set x1 [expr {[dict get $spine_of $net] + $wire / 2.0}]
            square via3 [dict get $spine_of $net] $level
            lappend spine_ys($net) $level
        } else {
            set label_at($net) [list metal3 [expr {($x0 + $x1) / 2.0}] $level]
        }
        rect m3 $x0 [expr {$level - $wire / 2.0}] $x1 [expr {$level + $wire / 2.0}]
    }
    set top_edge 0.0
    dict for {net x} $spine_of {
        set low [expr {[tcl::mathfunc::min {*}$spine_ys($net)] - $wire / 2.0}]
        rect m4 [expr {$x - $wire / 2.0}] $low [expr {$x + $wire / 2.0}] $top_edge
        set label_at($net) [list metal4 $x [expr {$top_edge - $wire / 2.0}]]
    }

    foreach net $ports {
        if {$net in $others} {
            continue
        }
        if {![info exists label_at($net)]} {
            error "draw_rows: port $net reaches no device"
        }
        pin_label $net {*}$label_at($net)
    }
    return [dict create spines $spine_of top $top_edge bottom $bottom_edge right $spine_x]
}
