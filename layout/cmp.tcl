# Comparator: input pair and mirror load each in common centroid between dummies

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Places a device with its diffusion number index at x and the bottom of its diffusions at bottom
proc put {device index x bottom width} {
    return [place $device [expr {$x - [lindex [dict get $device diffusions] $index]}] \
        [expr {$bottom + $width / 2.0 - [dict get $device sd_y]}]]
}

proc diffusion {device index} {
    return [lindex [dict get $device diffusions] $index]
}

proc gate {device index} {
    return [lindex [dict get $device gates] $index]
}

# Via from a diffusion's Metal2 strip to a Metal3 track
proc tap_track {x y} {
    square via2 $x $y
}

# Metal2 from a gate's contact over its channel to a Metal3 track. The gate must be at least
# 0.55 um long, else this comes too near the diffusion strips beside it.
proc gate_track {x pad y} {
    rect m2 [expr {$x - 0.15}] [expr {min($pad, $y)}] [expr {$x + 0.15}] [expr {max($pad, $y)}]
    square via2 $x $y
}

proc track {net_y x0 x1} {
    rect m3 [expr {min($x0, $x1) - 0.15}] [expr {$net_y - 0.15}] [expr {max($x0, $x1) + 0.15}] [expr {$net_y + 0.15}]
}

# Metal1 joining the gate contacts of neighbouring fingers
proc gate_bar {x0 x1 y} {
    rect m1 [expr {$x0 - 0.19}] [expr {$y - 0.105}] [expr {$x1 + 0.19}] [expr {$y + 0.105}]
}

write_block cmp {
    cellname create cmp
    load cmp
    set sizes [netlist_devices $root/cir/cmp.sp cmp]
    dict for {name device} $sizes {
        set w($name) [expr {[dict get $device w] / [dict get $device ng]}]
        set l($name) [dict get $device l]
    }

    # The generator's Metal2 pads on 0.5 um gates are below the minimum area, so those gates get no
    # via from it.
    set short {viagate 0}

    # rows: NMOS diffusions up to 5 um with gates up, PMOS from 6.24 um with gates down, so that the
    # well edge between them is 0.62 um from both
    set n_top 5.0
    set p_bottom [expr {$n_top + 1.24}]

    # NMOS row, input pair between dummies on d1, B A A B B A A B:
    # d1 [vss] d1 [inn] tail [inp] o1 [inp] tail [inn] d1 [inn] tail [inp] o1 [inp] tail [inn] d1 [vss] d1
    set pair [device xm1_2 sg13_hv_nmos nf 8 w $w(xm1) l $l(xm1)]
    set pair [put $pair 0 1.88 [expr {$n_top - $w(xm1)}] $w(xm1)]
    set pair_dummy [device xmd1_2 sg13_hv_nmos w $w(xmd1) l $l(xmd1) {*}$short]
    set dummy_a [put $pair_dummy 1 [diffusion $pair 0] [expr {$n_top - $w(xmd1)}] $w(xmd1)]
    set dummy_b [put $pair_dummy 0 [diffusion $pair 8] [expr {$n_top - $w(xmd1)}] $w(xmd1)]
    set n_gate [dict get $pair gate_y]

    # tail mirror, tail switch and bias diode: ts [XMT2] tail [XMT1] ts [XMTS] vss [XMND] nb
    set tail_x [expr {[diffusion $dummy_b 1] + 0.9}]
    set tail [put [device xmt1_2 sg13_hv_nmos nf 2 w $w(xmt1) l $l(xmt1)] 0 $tail_x [expr {$n_top - $w(xmt1)}] $w(xmt1)]
    set switch [put [device xmts sg13_hv_nmos w $w(xmts) l $l(xmts) {*}$short] 0 [diffusion $tail 2] \
        [expr {$n_top - $w(xmts)}] $w(xmts)]
    set diode [put [device xmnd sg13_hv_nmos w $w(xmnd) l $l(xmnd)] 0 [diffusion $switch 1] \
        [expr {$n_top - $w(xmnd)}] $w(xmnd)]

    # PMOS row, mirror load between dummies on d1, A B B A:
    # d1 [vdd] d1 [d1] vdd [d1] o1 [d1] vdd [d1] d1 [vdd] d1
    set load [device xm3_4 sg13_hv_pmos nf 4 w $w(xm3) l $l(xm3) topc 0 botc 1]
    set load [put $load 0 1.88 $p_bottom $w(xm3)]
    set load_dummy [device xmd3_4 sg13_hv_pmos w $w(xmd3) l $l(xmd3) topc 0 botc 1 {*}$short]
    set dummy_c [put $load_dummy 1 [diffusion $load 0] $p_bottom $w(xmd3)]
    set dummy_d [put $load_dummy 0 [diffusion $load 4] $p_bottom $w(xmd3)]
    set p_gate [dict get $load gate_y]

    # bias copy, enable switch, second stage and its clamp right of the mirror:
    # vdd [pb] pc, pc [encb] nb, out [o1] vdd, vdd [enc] o1
    set copy_x [expr {[diffusion $dummy_d 1] + 0.9}]
    set copy [put [device xmpc sg13_hv_pmos w $w(xmpc) l $l(xmpc) topc 0 botc 1] 0 $copy_x $p_bottom $w(xmpc)]
    set enable [put [device xmpe sg13_hv_pmos w $w(xmpe) l $l(xmpe) topc 0 botc 1 {*}$short] 0 \
        [expr {[diffusion $copy 1] + 0.6}] $p_bottom $w(xmpe)]
    set stage [put [device xm5 sg13_hv_pmos w $w(xm5) l $l(xm5) topc 0 botc 1] 0 \
        [expr {[diffusion $enable 1] + 0.6}] $p_bottom $w(xm5)]
    set clamp [put [device xmpu sg13_hv_pmos w $w(xmpu) l $l(xmpu) topc 0 botc 1 {*}$short] 0 \
        [expr {[diffusion $stage 1] + 0.6}] $p_bottom $w(xmpu)]

    # under them the second stage's pull-down and the disable pull-downs, whose encb gates sit
    # either side of the enable switch's: vss [XM6] out, out [XMPD] vss [XMNK] nb
    set holds [device xmpd_nk sg13_hv_nmos nf 2 w $w(xmpd) l $l(xmpd) {*}$short]
    set holds [put $holds 1 [gate $enable 0] [expr {$n_top - $w(xmpd)}] $w(xmpd)]
    set sink [device xm6 sg13_hv_nmos w $w(xm6) l $l(xm6)]
    set sink [put $sink 1 [expr {[diffusion $holds 0] - 0.6}] [expr {$n_top - $w(xm6)}] $w(xm6)]
    if {[dict get $sink left] < [dict get $diode right] + 0.3} {
        error "XM6 runs into XMND"
    }

    # Metal3 tracks over the rows
    set tail_y 4.4
    set o1_low 3.8
    set ts_y 3.8
    set d1_low 3.2
    set nb_y 3.2
    set inp_y 2.0
    set inn_y 1.4
    set out_y 4.5
    set d1_high 7.0
    set pc_y 7.2
    set o1_high 7.8
    set enc_y 5.62

    # pair: sources, drains and gates to their tracks
    foreach index {1 3 5 7} {
        tap_track [diffusion $pair $index] $tail_y
    }
    foreach index {2 6} {
        tap_track [diffusion $pair $index] $o1_low
    }
    foreach x [list [diffusion $dummy_a 0] [diffusion $pair 0] [diffusion $pair 4] [diffusion $pair 8] \
        [diffusion $dummy_b 1]] {
        tap_track $x $d1_low
    }
    foreach index {1 2 5 6} {
        gate_track [gate $pair $index] $n_gate $inp_y
    }
    foreach index {0 3 4 7} {
        gate_track [gate $pair $index] $n_gate $inn_y
    }
    track $tail_y [diffusion $pair 1] [diffusion $tail 1]
    track $o1_low [diffusion $pair 2] [diffusion $pair 6]
    track $d1_low [diffusion $dummy_a 0] [diffusion $dummy_b 1]
    track $inp_y [gate $pair 1] [gate $pair 6]
    track $inn_y [gate $pair 0] [gate $pair 7]
    pin_label inp metal3 [gate $pair 3] $inp_y
    pin_label inn metal3 [gate $pair 3] $inn_y

    # tail mirror, switch and diode
    tap_track [diffusion $tail 1] $tail_y
    tap_track [diffusion $tail 0] $ts_y
    tap_track [diffusion $tail 2] $ts_y
    track $ts_y [diffusion $tail 0] [diffusion $tail 2]
    gate_bar [gate $tail 0] [gate $tail 1] $n_gate
    gate_track [gate $tail 0] $n_gate $nb_y
    gate_track [gate $diode 0] $n_gate $nb_y
    tap_track [diffusion $diode 1] $nb_y

    # second stage pull-down and disable pull-downs
    gate_track [gate $sink 0] $n_gate $nb_y
    tap_track [diffusion $sink 1] $out_y
    tap_track [diffusion $holds 0] $out_y
    rect m2 [expr {[diffusion $holds 2] - 0.1}] $nb_y [expr {[diffusion $holds 2] + 0.1}] [dict get $holds sd_y]
    tap_track [diffusion $holds 2] $nb_y
    track $nb_y [gate $tail 0] [diffusion $holds 2]
    gate_bar [gate $holds 0] [gate $holds 1] $n_gate

    # substrate tie, with the vss sources and the pair's dummy gates
    set tie_y -0.58
    set tie_right [expr {[dict get $holds right] + 0.2}]
    tap p 0.3 [expr {$tie_y - 0.15}] $tie_right [expr {$tie_y + 0.15}]
    foreach x [list [diffusion $switch 1] [diffusion $sink 0] [diffusion $holds 1]] {
        rect m2 [expr {$x - 0.1}] $tie_y [expr {$x + 0.1}] [expr {$n_top - 0.5}]
        square via1 $x $tie_y
    }
    set left_route 0.4
    set gap_route [expr {([diffusion $dummy_b 1] + $tail_x) / 2.0}]
    foreach {dummy route_x} [list $dummy_a $left_route $dummy_b $gap_route] {
        rect m1 [expr {min($route_x - 0.1, [gate $dummy 0])}] [expr {$n_gate - 0.105}] \
            [expr {max($route_x + 0.1, [gate $dummy 0])}] [expr {$n_gate + 0.105}]
        rect m1 [expr {$route_x - 0.1}] $tie_y [expr {$route_x + 0.1}] $n_gate
    }
    pin_label vss metal1 [expr {$tie_right - 0.3}] $tie_y

    # mirror: d1 on its drains and gates, o1 on the middle drain
    foreach x [list [diffusion $dummy_c 0] [diffusion $load 0] [diffusion $load 4] [diffusion $dummy_d 1]] {
        tap_track $x $d1_high
    }
    gate_bar [gate $load 0] [gate $load 3] $p_gate
    gate_track [gate $load 0] $p_gate $d1_high
    track $d1_high [diffusion $dummy_c 0] [diffusion $dummy_d 1]
    tap_track [diffusion $load 2] $o1_high

    # bias copy, enable switch, second stage and clamp
    tap_track [diffusion $copy 1] $pc_y
    tap_track [diffusion $enable 0] $pc_y
    track $pc_y [diffusion $copy 1] [diffusion $enable 0]
    pin_label pb metal1 [gate $copy 0] $p_gate
    gate_track [gate $stage 0] $p_gate $o1_high
    rect m2 [expr {[diffusion $clamp 1] - 0.1}] [dict get $clamp sd_y] [expr {[diffusion $clamp 1] + 0.1}] $o1_high
    tap_track [diffusion $clamp 1] $o1_high
    track $o1_high [diffusion $pair 2] [diffusion $clamp 1]

    # well tie, with the vdd sources and the mirror's dummy gates
    set tie_top [expr {$p_bottom + $w(xm3) + 0.58}]
    set p_right [expr {[dict get $clamp right] + 0.15}]
    tap n 0.3 [expr {$tie_top - 0.15}] $p_right [expr {$tie_top + 0.15}]
    foreach x [list [diffusion $load 1] [diffusion $load 3] [diffusion $copy 0] [diffusion $stage 1] \
        [diffusion $clamp 0]] {
        rect m2 [expr {$x - 0.1}] [expr {$p_bottom + 0.5}] [expr {$x + 0.1}] $tie_top
        square via1 $x $tie_top
    }
    set gap_route [expr {([diffusion $dummy_d 1] + $copy_x) / 2.0}]
    foreach {dummy route_x} [list $dummy_c $left_route $dummy_d $gap_route] {
        rect m1 [expr {min($route_x - 0.1, [gate $dummy 0])}] [expr {$p_gate - 0.105}] \
            [expr {max($route_x + 0.1, [gate $dummy 0])}] [expr {$p_gate + 0.105}]
        rect m1 [expr {$route_x - 0.1}] $p_gate [expr {$route_x + 0.1}] $tie_top
    }
    pin_label vdd metal1 [expr {$p_right - 0.3}] $tie_top
    rect nwell -0.32 [expr {$p_bottom - 0.62}] [expr {$p_right + 0.62}] [expr {$tie_top + 0.15 + 0.62}]

    # across the gap between the rows: d1 and o1 in Metal4 at the left
    set d1_x [diffusion $pair 0]
    drop $d1_x $d1_low metal2 metal4
    rect m4 [expr {$d1_x - 0.15}] $d1_low [expr {$d1_x + 0.15}] $d1_high
    drop $d1_x $d1_high metal4 metal2
    set o1_x [diffusion $pair 2]
    drop $o1_x $o1_low metal2 metal4
    rect m4 [expr {$o1_x - 0.15}] $o1_low [expr {$o1_x + 0.15}] $o1_high
    square via3 $o1_x $o1_high

    # nb up to the enable switch and out up to the second stage, in Metal4 at the right
    set nb_x [diffusion $enable 1]
    square via3 $nb_x $nb_y
    rect m4 [expr {$nb_x - 0.15}] $nb_y [expr {$nb_x + 0.15}] 6.5
    drop $nb_x 6.5 metal4 metal2
    set out_x [diffusion $stage 0]
    track $out_y [diffusion $sink 1] $out_x
    square via3 $out_x $out_y
    rect m4 [expr {$out_x - 0.15}] $out_y [expr {$out_x + 0.15}] 7.1
    drop $out_x 7.1 metal4 metal2
    pin_label out metal3 [diffusion $holds 0] $out_y

    # encb straight up from the disable pull-downs to the enable switch
    rect m1 [expr {[gate $enable 0] - 0.15}] $n_gate [expr {[gate $enable 0] + 0.15}] $p_gate
    pin_label encb metal1 [gate $enable 0] [expr {($n_gate + $p_gate) / 2.0}]

    # enc along the gap from the tail switch to the clamp. The vias sit on Metal2 grown into the
    # gap, because on the pads they would come too near the diffusion strips.
    set x [gate $switch 0]
    square via1 $x $n_gate
    rect m2 [expr {$x - 0.15}] [expr {$n_gate - 0.15}] [expr {$x + 0.15}] [expr {$n_gate + 0.35}]
    square via2 $x [expr {$n_gate + 0.2}]
    set x [gate $clamp 0]
    square via1 $x $p_gate
    rect m2 [expr {$x - 0.15}] [expr {$p_gate - 0.35}] [expr {$x + 0.15}] [expr {$p_gate + 0.15}]
    square via2 $x [expr {$p_gate - 0.2}]
    rect m3 [expr {[gate $switch 0] - 0.15}] [expr {$enc_y - 0.15}] [expr {$x + 0.15}] [expr {$enc_y + 0.15}]
    pin_label enc metal3 [expr {([gate $switch 0] + $x) / 2.0}] $enc_y
}
