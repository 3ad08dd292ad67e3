# VREF pin switch: NAND, inverter, transmission gate and the pin's pull-down

source [file join [file dirname [file normalize [info script]]] draw.tcl]

write_block vrefsw {
    cellname create vrefsw
    load vrefsw
    set sizes [netlist_devices $root/cir/vrefsw.sp vrefsw]
    foreach name {xm1 xm2 xm3 xm7 xm9} {
        set w($name) [dict get $sizes $name w]
        set l($name) [dict get $sizes $name l]
    }

    # Metal1 only from the generator: its Metal2 pads on these narrow devices are under the minimum area
    set bare {viasrc 0 viadrn 0 viagate 0}

    # PMOS row with gates down and diffusions from 1.24 um up, which leaves the well edge 0.62 um
    # from both rows. XM11, XM7 and XM8: close [open] vdd [en] open [encb] vdd.
    set p_bottom 1.24
    set logic_p [device xm11_7_8 sg13_hv_pmos nf 3 w $w(xm7) l $l(xm7) topc 0 botc 1 {*}$bare]
    set logic_p [place $logic_p [expr {-[lindex [dict get $logic_p diffusions] 0]}] \
        [expr {$p_bottom + $w(xm7) / 2.0 - [dict get $logic_p sd_y]}]]
    lassign [dict get $logic_p diffusions] close_p vdd_a open_p vdd_b
    lassign [dict get $logic_p gates] open_gate en_x encb_x
    set p_gate [dict get $logic_p gate_y]
    set logic_p_y [dict get $logic_p sd_y]

    # NMOS row, gates up, tops of the diffusions at 0. XM9 and XM10: open [en] mid [encb] vss.
    set logic_n [device xm9_10 sg13_hv_nmos nf 2 w $w(xm9) l $l(xm9) {*}$bare]
    set logic_n [place $logic_n [expr {$vdd_a - [lindex [dict get $logic_n diffusions] 0]}] \
        [expr {-$w(xm9) / 2.0 - [dict get $logic_n sd_y]}]]
    lassign [dict get $logic_n diffusions] open_n - vss_a
    set n_gate [dict get $logic_n gate_y]
    set logic_n_y [dict get $logic_n sd_y]
    if {abs([lindex [dict get $logic_n gates] 0] - $en_x) > 0.001} {
        error "XM9 is not under XM7"
    }

    # XM3 and XM12 left of them: vref [open] vss [open] close
    set hold [device xm3_12 sg13_hv_nmos nf 2 w $w(xm3) l $l(xm3) {*}$bare]
    set hold [place $hold [expr {$open_n - 0.6 - [lindex [dict get $hold diffusions] 2]}] \
        [expr {-$w(xm3) / 2.0 - [dict get $hold sd_y]}]]
    lassign [dict get $hold diffusions] vref_n vss_b close_n
    set hold_gate [lindex [dict get $hold gates] 0]
    set hold_y [dict get $hold sd_y]

    # transmission gate at the left, XM1 gate down so that close reaches it under the row
    set pass_n [device xm1 sg13_hv_nmos w $w(xm1) l $l(xm1) topc 0 botc 1 {*}$bare]
    set pass_n [place $pass_n [expr {$vref_n - 0.6 - [lindex [dict get $pass_n diffusions] 1]}] \
        [expr {-$w(xm1) / 2.0 - [dict get $pass_n sd_y]}]]
    lassign [dict get $pass_n diffusions] vrefi_x vref_x
    set pass_n_y [dict get $pass_n sd_y]
    set pass_gate [lindex [dict get $pass_n gates] 0]
    set pass_gate_y [dict get $pass_n gate_y]
    set pass_p [device xm2 sg13_hv_pmos w $w(xm2) l $l(xm2) topc 0 botc 1 {*}$bare]
    set pass_p [place $pass_p [expr {$vrefi_x - [lindex [dict get $pass_p diffusions] 0]}] \
        [expr {$p_bottom + $w(xm2) / 2.0 - [dict get $pass_p sd_y]}]]
    set pass_p_y [dict get $pass_p sd_y]

    # en and encb straight across
    foreach {net x} [list en $en_x encb $encb_x] {
        rect m1 [expr {$x - 0.15}] $n_gate [expr {$x + 0.15}] $p_gate
        pin_label $net metal1 $x [expr {($n_gate + $p_gate) / 2.0}]
    }

    # open: Metal1 along the PMOS gates and down to XM3 and XM12, Metal2 to its two drains
    rect m1 [expr {[lindex [dict get $pass_p gates] 0] - 0.19}] [expr {$p_gate - 0.105}] \
        [expr {$open_gate + 0.19}] [expr {$p_gate + 0.105}]
    rect m1 [expr {$hold_gate - 0.19}] [expr {$n_gate - 0.105}] \
        [expr {[lindex [dict get $hold gates] 1] + 0.19}] [expr {$n_gate + 0.105}]
    rect m1 [expr {$hold_gate - 0.1}] $n_gate [expr {$hold_gate + 0.1}] $p_gate
    set open_via [expr {$open_gate + 0.04}]
    square via1 $open_via $p_gate
    rect m2 [expr {$open_via - 0.15}] [expr {$p_gate - 0.15}] [expr {$open_p + 0.1}] [expr {$p_gate + 0.15}]
    rect m2 [expr {$open_p - 0.1}] $p_gate [expr {$open_p + 0.1}] $logic_p_y
    square via1 $open_p $logic_p_y
    rect m2 [expr {$open_n - 0.1}] $logic_n_y [expr {$open_n + 0.1}] $p_gate
    square via1 $open_n $logic_n_y

    # close in Metal2: down from XM11, through the drain of XM12 and under the row to the gate of XM1
    square via1 $close_p $logic_p_y
    rect m2 [expr {$close_p - 0.1}] $n_gate [expr {$close_p + 0.1}] $logic_p_y
    rect m2 [expr {$close_p - 0.15}] [expr {$n_gate - 0.15}] [expr {$close_n + 0.1}] [expr {$n_gate + 0.15}]
    rect m2 [expr {$close_n - 0.15}] $pass_gate_y [expr {$close_n + 0.15}] $n_gate
    square via1 $close_n $hold_y
    rect m2 $pass_gate [expr {$pass_gate_y - 0.15}] [expr {$close_n + 0.1}] [expr {$pass_gate_y + 0.15}]
    square via1 $pass_gate $pass_gate_y

    # switch terminals up in Metal2, XM3's drain to vref in Metal1
    foreach {net x} [list vrefi $vrefi_x vref $vref_x] {
        square via1 $x $pass_n_y
        square via1 $x $pass_p_y
        rect m2 [expr {$x - 0.1}] $pass_n_y [expr {$x + 0.1}] $pass_p_y
        pin_label $net metal2 $x [expr {($pass_n_y + $p_bottom) / 2.0}]
    }
    rect m1 $vref_x [expr {$hold_y - 0.1}] $vref_n [expr {$hold_y + 0.1}]

    # substrate tie under the logic
    set tie_y [expr {-$w(xm9) - 0.58}]
    tap p [expr {$vref_n - 0.15}] [expr {$tie_y - 0.15}] [expr {$vss_a + 0.15}] [expr {$tie_y + 0.15}]
    rect m1 [expr {$vss_b - 0.1}] $tie_y [expr {$vss_b + 0.1}] $hold_y
    rect m1 [expr {$vss_a - 0.1}] $tie_y [expr {$vss_a + 0.1}] $logic_n_y
    pin_label vss metal1 $vss_a $tie_y

    # well tie in the gap between the PMOS, vdd over the top of the row
    set tie_left [expr {[lindex [dict get $pass_p diffusions] 1] + 0.45}]
    set tie_right [expr {$close_p - 0.45}]
    tap n $tie_left [expr {$p_bottom + 0.2}] $tie_right [expr {$p_bottom + $w(xm2)}]
    set rail_y [expr {$p_bottom + $w(xm7) + 0.3}]
    rect m1 $tie_left [expr {$rail_y - 0.1}] [expr {$vdd_b + 0.1}] [expr {$rail_y + 0.1}]
    foreach x [list $vdd_a $vdd_b] {
        rect m1 [expr {$x - 0.1}] $logic_p_y [expr {$x + 0.1}] $rail_y
    }
    pin_label vdd metal1 [expr {$vdd_b - 0.2}] $rail_y
    set p_right [expr {$vdd_b + 0.15 + 0.62}]
    rect nwell [expr {$vrefi_x - 0.15 - 0.62}] [expr {$p_bottom - 0.62}] $p_right [expr {$p_bottom + $w(xm2) + 0.62}]
}
