# Layout of rdiv: the string on the left, the buffer and its switches in rows on the right, the
# lead capacitor over the string

source [file join [file dirname [file normalize [info script]]] draw.tcl]
lappend metals metal6
lappend vias via5

set netlist [file join $root cir rdiv.sp]
set devices [netlist_devices $netlist rdiv]
set track_pitch 0.8
set device_gap 0.8
set tie_gap 0.5
set row_gap 0.6

# Rows from the top. Each item lists its devices, the net of every diffusion strip and the net of
# every gate, left to right. Matched rows get their own lines over the fingers, the others reach
# channels above (gates) and below (sources and drains).
set pmos_mirror {
    {{xm3 xm4} {vdd vdd d1 vdd top vdd top vdd d1 vdd vdd} {vdd d1 d1 d1 d1 d1 d1 d1 d1 vdd}}
}
set pmos_small {
    {{xmbp1 xmbp2} {pc vdd pc} {pb pb}}
    {{xmbe} {nb pc} {encb}}
    {{xmpu} {d1 vdd} {enc}}
    {{xmfl xmfn1 xmfn2} {top fb fn fnorm} {chklob chkhi chklo}}
    {{xmfh} {fb fhi} {chkhib}}
    {{xms2} {tap s18} {lvlb2}}
    {{xms3 xms4} {s20 tap s25} {lvlb3 lvlb4}}
}
set nmos_pair {
    {{xm1 xm2} {tail tail d1 tail top tail top tail d1 tail tail} {tail vref25 vref25 fb fb fb fb vref25 vref25 tail}}
}
set nmos_mirror {
    {{xmt1 xmt2 xmt3 xmt4 xmt5 xmt6 xmt7 xmt8 xmt9 xmt10} {ts tail ts tail ts tail ts tail ts tail ts} {nb nb nb nb nb nb nb nb nb nb}}
}
set nmos_small {
    {{xmbd1 xmbd2} {vss nb vss} {nb nb}}
    {{xmts} {ts vss} {enc}}
    {{xmbk xmpd} {nb vss top} {encb encb}}
    {{xmfd} {fb vss} {encb}}
    {{xms0} {tap s10} {lvl0}}
    {{xms1} {tap s15} {lvl1}}
}
# gate lines of the matched rows: nets on the upper and lower contacts
set pad_sides {d1 top vref25 top fb bottom}

# Generated MOS cell for one item, with its terminals relative to the diffusion centre
proc item_cell {item pads} {
    global devices
    lassign $item names strips gates
    set first [dict get $devices [lindex $names 0]]
    set model [dict get $first model]
    set finger [expr {[dict get $first w] / [dict get $first ng]}]
    set length [dict get $first l]
    foreach name $names {
        set device [dict get $devices $name]
        if {[dict get $device model] ne $model || [dict get $device l] != $length
            || abs([dict get $device w] / [dict get $device ng] - $finger) > 1e-6} {
            error "rdiv: [lindex $names 0] and $name can't share a cell"
        }
    }
    set count [llength $gates]
    set top [expr {$pads ne "bottom"}]
    set bottom [expr {$pads ne "top"}]
    set cell [magic::gencell_makecell sg13g2::$model w $finger l $length nf $count m 1 \
                  topc $top botc $bottom guard 0]
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    set suffix [expr {$count > 1 ? "0" : ""}]
    findlabel D$suffix
    lassign [box values] dx dy
    findlabel [expr {$count > 1 ? "S1" : "S"}]
    set sx [lindex [box values] 0]
    findlabel G$suffix
    lassign [box values] gx gy
    set pitch [expr {$sx - $dx}]
    set centre [expr {$dx + $count * $pitch / 2.0}]
    set gate_y [expr {$gy - $dy}]
    return [dict create name $cell model $model finger $finger count $count pitch $pitch \
                left [expr {$x0 - $centre}] right [expr {$x1 - $centre}] \
                low [expr {$y0 - $dy}] high [expr {$y1 - $dy}] \
                origin [list [expr {-$centre}] [expr {-$dy}]] gate_y $gate_y strips $strips gates $gates]
}

# Places a row's items left to right from x with their diffusion centres on y. Returns the
# placed items with strips {net x} and gates {net x}.
proc place_row {cells x y} {
    global device_gap
    set placed {}
    foreach cell $cells {
        set centre [expr {$x - [dict get $cell left]}]
        lassign [dict get $cell origin] ox oy
        box values 0 0 0 0
        getcell [dict get $cell name] child 0 0 parent [um [expr {$centre + $ox}]] [um [expr {$y + $oy}]]
        set pitch [dict get $cell pitch]
        set count [dict get $cell count]
        set strips {}
        set index 0
        foreach net [dict get $cell strips] {
            lappend strips [list $net [expr {$centre + ($index - $count / 2.0) * $pitch}]]
            incr index
        }
        set gates {}
        set index 0
        foreach net [dict get $cell gates] {
            lappend gates [list $net [expr {$centre + ($index + 0.5 - $count / 2.0) * $pitch}]]
            incr index
        }
        lappend placed [dict merge $cell [dict create x $centre y $y strips $strips gates $gates]]
        set x [expr {$centre + [dict get $cell right] + $device_gap}]
    }
    return $placed
}

proc row_extent {cells key} {
    set values [lmap cell $cells {dict get $cell $key}]
    return [expr {$key in {low left} ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]
}

# Substrate or well tie under a row: diffusion, contacts and a Metal1 strip out to x_end
proc tie {kind x0 x1 y x_end} {
    if {$kind eq "n"} {
        set diffusion hvnsd
        set contact hvnsc
    } else {
        set diffusion hvpsd
        set contact hvpsc
    }
    rect $diffusion $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect $contact [expr {$x0 + 0.07}] [expr {$y - 0.08}] [expr {$x1 - 0.07}] [expr {$y + 0.08}]
    rect m1 $x0 [expr {$y - 0.15}] $x_end [expr {$y + 0.15}]
}

# The string: the equal units, then three columns of short strips (CHKHI feedback, normal feedback,
# and the 2.5 V tap and top end to end), a shorted dummy at each end. Returns the taps as
# {net x y side}, side up or down.
proc draw_string {x_left y_bottom} {
    global devices wire
    set unit [dict get $devices xr1]
    set width [dict get $unit w]
    set length [dict get $unit l]
    set units 0
    while {[dict exists $devices xr[expr {$units + 1}]]} {
        incr units
        set device [dict get $devices xr$units]
        if {[dict get $device w] != $width || [dict get $device l] != $length} {
            error "rdiv: xr$units differs from xr1"
        }
    }
    foreach name {xrfhi xrfnorm xrs25 xrtop} {
        if {[dict get $devices $name w] != $width} {
            error "rdiv: $name is not as wide as the units"
        }
    }
    if {[dict get $devices xrs25 l] + [dict get $devices xrtop l] + 2.0 > $length} {
        error "rdiv: xrs25 and xrtop do not fit in one column"
    }
    set pitch [expr {$width + 0.48}]
    set heads 0.43
    set column_height [expr {$length + 2 * $heads}]
    set pad 0.15
    set across [expr {$width / 2.0 - 0.02}]
    set y_top [expr {$y_bottom + $column_height}]
    set low_head [expr {$y_bottom + $heads - 0.15}]
    set high_head [expr {$y_top - $heads + 0.15}]

    # dummy and units in one generated row
    set strips [expr {$units + 1}]
    set row [magic::gencell_makecell sg13g2::rhigh w $width l $length nx $strips \
                 bar 0 guard 0 vias 0 doports 0 snake 0 m 1]
    set x_row [expr {$x_left + ($strips - 1) * $pitch / 2.0 + $width / 2.0}]
    box values 0 0 0 0
    getcell $row child 0 0 parent [um $x_row] [um [expr {$y_bottom + $column_height / 2.0}]]
    set x0 [expr {$x_left + $width / 2.0}]

    # short strips and the right dummy, each top- or bottom-aligned in its column
    set x_fhi [expr {$x0 + ($units + 1) * $pitch}]
    set x_fnorm [expr {$x_fhi + $pitch}]
    set x_top [expr {$x_fnorm + $pitch}]
    set x_dummy [expr {$x_top + $pitch}]
    set pieces {}
    # The normal feedback strip hangs from the upper heads, as the 2.5 V strip beside it does. Its
    # lower end then never comes level with the 2.5 V strip's, where their SalBlock leaves a notch
    # (Sal.b) once the two strips add up to one unit.
    foreach {name x align} [list xrfhi $x_fhi top xrfnorm $x_fnorm top xrs25 $x_top top \
                                xrtop $x_top bottom xr1 $x_dummy top] {
        set piece_length [dict get $devices $name l]
        set cell [magic::gencell_makecell sg13g2::rhigh w $width l $piece_length nx 1 \
                      bar 0 guard 0 vias 0 doports 0 snake 0 m 1]
        set height [expr {$piece_length + 2 * $heads}]
        set centre [expr {$align eq "bottom" ? $y_bottom + $height / 2.0 : $y_top - $height / 2.0}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [um $x] [um $centre]
        dict set pieces $name [list [expr {$centre - $height / 2.0 + $heads - 0.15}] [expr {$centre + $height / 2.0 - $heads + 0.15}]]
    }

    # unit links: node k joins columns k and k + 1, on the top heads when k is odd, so the last
    # unit meets the CHKHI strip's upper end
    if {$units % 2 == 0} {
        error "rdiv: an even unit count puts s$units on the lower heads"
    }
    for {set node 1} {$node <= $units} {incr node} {
        set y [expr {$node % 2 ? $high_head : $low_head}]
        set x [expr {$x0 + $node * $pitch}]
        rect m1 [expr {$x - $across}] [expr {$y - $pad}] [expr {$x + $pitch + $across}] [expr {$y + $pad}]
    }

    # fhi down its column to the lower heads and up the next to the normal strip's lower end
    rect m1 [expr {$x_fhi - $across}] [expr {$low_head - $pad}] \
        [expr {$x_fhi + $across}] [expr {[lindex [dict get $pieces xrfhi] 0] + $pad}]
    rect m1 [expr {$x_fhi - $across}] [expr {$low_head - $pad}] [expr {$x_fnorm + $across}] [expr {$low_head + $pad}]
    rect m1 [expr {$x_fnorm - $across}] [expr {$low_head - $pad}] \
        [expr {$x_fnorm + $across}] [expr {[lindex [dict get $pieces xrfnorm] 0] + $pad}]
    rect m1 [expr {$x_fnorm - $across}] [expr {$high_head - $pad}] [expr {$x_top + $across}] [expr {$high_head + $pad}]
    set s25_y [expr {([lindex [dict get $pieces xrs25] 0] + [lindex [dict get $pieces xrtop] 1]) / 2.0}]
    rect m1 [expr {$x_top - $across}] [expr {[lindex [dict get $pieces xrtop] 1] - $pad}] \
        [expr {$x_top + $across}] [expr {[lindex [dict get $pieces xrs25] 0] + $pad}]

    # dummies shorted along their length
    foreach x [list $x0 $x_dummy] {
        rect m1 [expr {$x - $across}] [expr {$low_head - $pad}] [expr {$x + $across}] [expr {$high_head + $pad}]
    }

    set taps {}
    lappend taps [list vss $x0 $low_head down] [list vss [expr {$x0 + $pitch}] $low_head down] [list vss $x_dummy $low_head down]
    foreach node {10 18 20} {
        lappend taps [list s$node [expr {$x0 + ($node + 0.5) * $pitch}] $low_head down]
    }
    lappend taps [list s15 [expr {$x0 + 15.5 * $pitch}] $high_head up]
    lappend taps [list fnorm [expr {$x_fnorm + $pitch / 2.0}] $high_head up]
    lappend taps [list top $x_top $low_head down]
    lappend taps [list fhi [expr {$x_fhi + $pitch / 2.0}] $low_head down]
    lappend taps [list s25 $x_top $s25_y up]
    return [dict create taps $taps right [expr {$x_dummy + $width / 2.0}] top $y_top]
}

proc draw_rdiv {} {
    global devices wire track_pitch tie_gap row_gap pad_sides netlist
    global pmos_mirror pmos_small nmos_pair nmos_mirror nmos_small

    cellname create rdiv
    load rdiv
    units microns
    box values 0 0 0 0

    # cells of each row
    set rows {}
    foreach {name items kind} [list pmos_mirror $pmos_mirror matched pmos_small $pmos_small plain \
                                   nmos_pair $nmos_pair matched nmos_mirror $nmos_mirror plain \
                                   nmos_small $nmos_small plain] {
        set cells [lmap item $items {item_cell $item [expr {$kind eq "matched" ? "both" : "top"}]}]
        load rdiv
        lappend rows [dict create name $name kind $kind cells $cells]
    }
    set count [llength $rows]

    # Channel k lies above row k, channel count below the last row. The nets of the row above take
    # the upper tracks and the gates of the row below the lower ones, so that their stubs never meet.
    for {set index 0} {$index <= $count + 1} {incr index} {
        set upper($index) {}
        set lower($index) {}
    }
    set index 0
    foreach row $rows {
        if {[dict get $row kind] eq "plain"} {
            foreach cell [dict get $row cells] {
                lappend lower($index) {*}[dict get $cell gates]
                lappend upper([expr {$index + 1}]) {*}[dict get $cell strips]
            }
        }
        incr index
    }
    lappend lower(0) s15 fnorm s25
    set string_channel [expr {$count + 1}]
    set upper($string_channel) {vss s10 s18 s20 top fhi}
    for {set index 0} {$index <= $count + 1} {incr index} {
        set nets [lsort -unique [lsearch -all -inline -not $upper($index) fn]]
        foreach net [lsort -unique $lower($index)] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
        set channel($index) $nets
    }

    # rows and channels from the top down, the buffer right of the string
    set x_rows [expr {28 * ([dict get $devices xr1 w] + 0.48) + 2.6}]
    set y 0.0
    set placed {}
    for {set index 0} {$index <= $count} {incr index} {
        set y [expr {$y - $row_gap}]
        foreach net $channel($index) {
            set track($index,$net) $y
            set y [expr {$y - $track_pitch}]
        }
        set y [expr {$y + $track_pitch - $row_gap}]
        if {$index == $count} {
            break
        }
        set row [lindex $rows $index]
        set cells [dict get $row cells]
        set centre [expr {$y - [row_extent $cells high]}]
        set cells [place_row $cells $x_rows $centre]
        set y [expr {$centre + [row_extent $cells low] - $tie_gap - 0.15}]
        dict set row cells $cells
        dict set row tie $y
        lset rows $index $row
        set y [expr {$y - 0.15}]
    }
    set y_bottom [expr {$y - 0.4}]
    set x_right [tcl::mathfunc::max {*}[lmap row $rows {
        tcl::mathfunc::max {*}[lmap cell [dict get $row cells] {expr {[dict get $cell x] + [dict get $cell right]}}]
    }]]

    # Spines: a column of Metal4 for every net that leaves one channel. They run over the string,
    # where only Metal1 and Metal2 are drawn.
    set spine_nets {vdd vss d1 top tail fb vref25}
    foreach index [array names channel] {
        foreach net $channel($index) {
            lappend seen($net) $index
        }
    }
    foreach net [lsort [array names seen]] {
        if {[llength $seen($net)] > 1} {
            lappend spine_nets $net
        }
    }
    set spine_nets [lsort -unique $spine_nets]
    set spine_x 1.6
    foreach net $spine_nets {
        set spine($net) $spine_x
        set spine_y($net) {}
        set spine_x [expr {$spine_x + $track_pitch}]
    }

    # String under the top channel, its own channel below both the string and the rows. The rows'
    # lowest channel runs over the string to the spines, so a short string must not put its
    # channel on the same tracks.
    set string_height [expr {[dict get $devices xr1 l] + 0.86}]
    set y_string_top [expr {$track(0,[lindex $channel(0) end]) - $row_gap - 0.2}]
    set string [draw_string 0.0 [expr {$y_string_top - $string_height}]]
    set y [expr {min($y_string_top - $string_height, $y_bottom) - $row_gap}]
    foreach net $channel($string_channel) {
        set track($string_channel,$net) $y
        set y [expr {$y - $track_pitch}]
    }

    # stubs from the plain rows to their channels
    set index 0
    foreach row $rows {
        if {[dict get $row kind] eq "plain"} {
            foreach cell [dict get $row cells] {
                set y_centre [dict get $cell y]
                set half [expr {[dict get $cell finger] / 2.0}]
                foreach gate [dict get $cell gates] {
                    lassign $gate net x
                    set level $track($index,$net)
                    set from [expr {$y_centre + [dict get $cell gate_y]}]
                    rect m2 [expr {$x - $wire / 2.0}] $from [expr {$x + $wire / 2.0}] $level
                    square via2 $x $level
                    lappend reach($index,$net) $x
                }
                foreach strip [dict get $cell strips] {
                    lassign $strip net x
                    if {$net eq "fn"} {
                        continue
                    }
                    set below [expr {$index + 1}]
                    set level $track($below,$net)
                    rect m2 [expr {$x - $wire / 2.0}] $level [expr {$x + $wire / 2.0}] [expr {$y_centre - $half + 0.05}]
                    square via2 $x $level
                    lappend reach($below,$net) $x
                }
            }
        } else {
            # matched row: a line for each strip net over the fingers, gate lines on the contacts
            set cell [lindex [dict get $row cells] 0]
            set y_centre [dict get $cell y]
            set half [expr {[dict get $cell finger] / 2.0}]
            set strip_nets [lsort -unique [lmap strip [dict get $cell strips] {lindex $strip 0}]]
            set step [expr {min(1.2, 2.0 * ($half - 0.4) / max(1, [llength $strip_nets] - 1))}]
            set line_y [expr {$y_centre + $step * ([llength $strip_nets] - 1) / 2.0}]
            set right [expr {[dict get $cell x] + [dict get $cell right]}]
            foreach net $strip_nets {
                foreach strip [dict get $cell strips] {
                    lassign $strip name x
                    if {$name eq $net} {
                        square via2 $x $line_y
                    }
                }
                rect m3 [expr {$spine($net) - $wire / 2.0}] [expr {$line_y - $wire / 2.0}] $right [expr {$line_y + $wire / 2.0}]
                square via3 $spine($net) $line_y
                lappend spine_y($net) $line_y
                set line_y [expr {$line_y - $step}]
            }
            set outer [lindex [dict get $cell strips] 0 0]
            set gate_y [dict get $cell gate_y]
            set lines {}
            foreach gate [dict get $cell gates] {
                lassign $gate net x
                if {$net eq $outer} {
                    # dummy: gate contact to its outer strip in Metal2
                    set strips [dict get $cell strips]
                    set end [expr {$x < [dict get $cell x] ? [lindex $strips 0 1] : [lindex $strips end 1]}]
                    rect m2 [expr {min($x, $end) - 0.1}] [expr {$y_centre + $half - 0.3}] \
                        [expr {max($x, $end) + 0.1}] [expr {$y_centre + $gate_y + 0.145}]
                    continue
                }
                set side [dict get $pad_sides $net]
                set level [expr {$side eq "top" ? $y_centre + $gate_y : $y_centre - $gate_y}]
                square via2 $x $level
                dict set lines $net $level
            }
            dict for {net level} $lines {
                rect m3 [expr {$spine($net) - $wire / 2.0}] [expr {$level - $wire / 2.0}] $right [expr {$level + $wire / 2.0}]
                square via3 $spine($net) $level
                lappend spine_y($net) $level
            }
        }

        # tie under the row out to its rail's spine
        set cells [dict get $row cells]
        set rail [expr {[string match pmos* [dict get $row name]] ? "vdd" : "vss"}]
        set tie_y [dict get $row tie]
        tie [expr {$rail eq "vdd" ? "n" : "p"}] [expr {$x_rows - 0.3}] [expr {$x_right}] $tie_y [expr {$x_right}]
        rect m1 [expr {$x_rows - 1.2}] [expr {$tie_y - 0.15}] $x_rows [expr {$tie_y + 0.15}]
        drop [expr {$x_rows - 1.0}] $tie_y metal1 metal3
        rect m3 [expr {$spine($rail) - $wire / 2.0}] [expr {$tie_y - $wire / 2.0}] [expr {$x_rows - 1.0}] [expr {$tie_y + $wire / 2.0}]
        square via3 $spine($rail) $tie_y
        lappend spine_y($rail) $tie_y
        incr index
    }

    # string taps into the top and bottom channels
    foreach tap [dict get $string taps] {
        lassign $tap net x y side
        set index [expr {$side eq "up" ? 0 : $string_channel}]
        set level $track($index,$net)
        drop $x $y metal1 metal2
        rect m2 [expr {$x - $wire / 2.0}] [expr {min($y, $level)}] [expr {$x + $wire / 2.0}] [expr {max($y, $level)}]
        square via2 $x $level
        lappend reach($index,$net) $x
    }

    # channel tracks, out to the spine where the net has one
    foreach key [array names reach] {
        lassign [split $key ,] index net
        set level $track($key)
        set xs [lsort -real $reach($key)]
        set x0 [expr {[lindex $xs 0] - $wire / 2.0}]
        set x1 [expr {max([lindex $xs end] + $wire / 2.0, $x0 + 1.0)}]
        set labelled_port [expr {![info exists spine($net)] && $net in [subckt_ports $netlist rdiv]}]
        if {$labelled_port} {
            # Magic moves a label that sits on a via to the via's layer, so the pin goes beside the last via
            set x1 [expr {max($x1, [lindex $xs end] + 1.5 * $wire)}]
        }
        if {[info exists spine($net)]} {
            set x0 [expr {min($x0, $spine($net) - $wire / 2.0)}]
            set x1 [expr {max($x1, $spine($net) + $wire / 2.0)}]
            square via3 $spine($net) $level
            lappend spine_y($net) $level
        }
        rect m3 $x0 [expr {$level - $wire / 2.0}] $x1 [expr {$level + $wire / 2.0}]
        if {$labelled_port} {
            pin_label $net metal3 [expr {[lindex $xs end] + $wire}] $level
            set labelled($net) 1
        }
    }

    # lead capacitor over the string: bottom plate to fb in Metal5, top plate to top in TopMetal1
    set cap [dict get $devices xcff]
    set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w [dict get $cap w] l [dict get $cap l]]
    load rdiv
    set cap_x [expr {[dict get $string right] / 2.0}]
    set cap_y [expr {$y_string_top - [dict get $cap l] / 2.0 - 3.0}]
    box values 0 0 0 0
    getcell $cap_cell child 0 0 parent [um $cap_x] [um $cap_y]
    set plate_edge [expr {$cap_x + [dict get $cap w] / 2.0}]
    set fb_y [expr {$cap_y - [dict get $cap l] / 2.0 + 2.0}]
    rect metal5 [expr {$spine(fb) - 0.5}] [expr {$fb_y - 0.5}] [expr {$plate_edge - 1.0}] [expr {$fb_y + 0.5}]
    drop $spine(fb) $fb_y metal5 metal4
    lappend spine_y(fb) $fb_y
    set top_y [expr {$cap_y + [dict get $cap l] / 2.0 + 2.5}]
    rect metal6 [expr {$cap_x - 1.0}] $cap_y [expr {$cap_x + 1.0}] [expr {$top_y + 1.0}]
    rect metal6 [expr {$spine(top) - 1.0}] [expr {$top_y - 1.0}] [expr {$cap_x + 1.0}] [expr {$top_y + 1.0}]
    rect via5 [expr {$spine(top) - 0.5}] [expr {$top_y - 0.5}] [expr {$spine(top) + 0.5}] [expr {$top_y + 0.5}]
    drop $spine(top) $top_y metal5 metal4
    lappend spine_y(top) $top_y

    # spines, and every port labelled at its spine's top end
    set y_pin 0.6
    foreach net $spine_nets {
        set ys $spine_y($net)
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {$net in [subckt_ports $netlist rdiv]} {
            set high $y_pin
            pin_label $net metal4 $spine($net) [expr {$y_pin - $wire / 2.0}]
        }
        rect m4 [expr {$spine($net) - $wire / 2.0}] [expr {$low - $wire / 2.0}] \
            [expr {$spine($net) + $wire / 2.0}] [expr {$high}]
    }

    # ports the divider leaves unconnected, on their own pads
    set x $spine_x
    foreach net [subckt_ports $netlist rdiv] {
        if {![info exists spine($net)] && ![info exists labelled($net)]} {
            rect m4 [expr {$x - 0.2}] [expr {$y_pin - 0.5}] [expr {$x + 0.2}] [expr {$y_pin - 0.1}]
            pin_label $net metal4 $x [expr {$y_pin - $wire / 2.0}]
            set x [expr {$x + $track_pitch}]
        }
    }

    # one well over the PMOS rows
    set first [dict get [lindex $rows 0] cells]
    set well_top [expr {[dict get [lindex $first 0] y] + [row_extent $first high] + 0.4}]
    set well_bottom [expr {[dict get [lindex $rows 1] tie] - 0.15 - 1.0}]
    rect nwell [expr {$x_rows - 1.3}] $well_bottom [expr {$x_right + 1.0}] $well_top
}

write_block rdiv draw_rdiv
