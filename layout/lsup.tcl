# Up-shifter: the kit's inverter on VDDL drives the hv latch

source [file join [file dirname [file normalize [info script]]] draw.tcl]

write_block lsup {
    cellname create lsup
    load lsup
    set sizes [netlist_devices $root/cir/lsup.sp lsup]
    foreach name {xm1 xm3 xm5 xm6} {
        set w($name) [expr {[dict get $sizes $name w] / [dict get $sizes $name ng]}]
        set l($name) [dict get $sizes $name l]
    }

    # XM2 and XM1 in one row: vss [inb] out [inb] vss [in] outb [in] vss
    set pull [place [device xm12 sg13_hv_nmos nf 4 w $w(xm1) l $l(xm1)] 0 0]
    lassign [dict get $pull diffusions] vss_a out_x vss_b outb_x vss_c
    lassign [dict get $pull gates] inb_a inb_b in_a in_b
    set pull_gate [dict get $pull gate_y]
    set pull_top [expr {[dict get $pull sd_y] + $w(xm1) / 2.0}]

    # XM5 at the right end
    set kick [device xm5 sg13_hv_nmos w $w(xm5) l $l(xm5)]
    set kick [place $kick [expr {[dict get $pull right] + 0.3 - [dict get $kick left]}] -0.3]
    lassign [dict get $kick diffusions] kick_vss kick_out
    set kick_gate [lindex [dict get $kick gates] 0]
    set kick_gate_y [expr {[dict get $kick gate_y] + 0.2}]
    set out_y [dict get $kick sd_y]

    # substrate tie under the row
    set tie_y [expr {[dict get $pull bottom] - 0.45}]
    set tie_left [expr {[dict get $pull left] - 0.2}]
    tap p $tie_left [expr {$tie_y - 0.15}] [expr {[dict get $kick right] + 0.2}] [expr {$tie_y + 0.15}]
    foreach x [list $vss_a $vss_b $vss_c $kick_vss] {
        rect m2 [expr {$x - 0.1}] $tie_y [expr {$x + 0.1}] [dict get $pull sd_y]
        square via1 $x $tie_y
    }
    pin_label vss metal1 [dict get $kick right] $tie_y

    # The generator's Metal2 pads on narrow gates are under the minimum area, so they grow upwards.
    # The via on XM5's gate sits on the growth, because on the pad it comes too near the drain.
    foreach x [dict get $pull gates] {
        rect m2 [expr {$x - 0.15}] [expr {$pull_gate - 0.145}] [expr {$x + 0.15}] [expr {$pull_gate + 0.355}]
    }
    rect m2 [expr {$kick_gate - 0.15}] [expr {$kick_gate_y - 0.145}] [expr {$kick_gate + 0.15}] [expr {$kick_gate_y + 0.355}]

    # each pair's gates joined in Metal1
    rect m1 [expr {$inb_a - 0.19}] [expr {$pull_gate - 0.105}] [expr {$inb_b + 0.19}] [expr {$pull_gate + 0.105}]
    rect m1 [expr {$in_a - 0.19}] [expr {$pull_gate - 0.105}] [expr {$in_b + 0.19}] [expr {$pull_gate + 0.105}]

    # XM4 and XM3 above in the well: out [outb] vdd [out] outb
    set well_bottom [expr {$pull_top + 0.62}]
    set load [device xm34 sg13_hv_pmos nf 2 w $w(xm3) l $l(xm3)]
    set load [place $load 0 [expr {$well_bottom + 0.62 + $w(xm3) / 2.0 - [dict get $load sd_y]}]]
    lassign [dict get $load diffusions] load_out load_vdd load_outb
    lassign [dict get $load gates] load_gate_outb load_gate_out
    set load_y [dict get $load sd_y]
    set load_gate [expr {[dict get $load gate_y] + 0.1}]
    foreach x [dict get $load diffusions] {
        rect m2 [expr {$x - 0.15}] [expr {$load_y - 0.4}] [expr {$x + 0.15}] [expr {$load_y + 0.1}]
    }

    # XM6 above the loads, gate contact down, its left diffusion over that of XM4
    set skew [device xm6 sg13_hv_pmos w $w(xm6) l $l(xm6) topc 0 botc 1]
    set skew_gate [expr {$load_gate + 0.6}]
    set skew [place $skew [expr {$load_out - [lindex [dict get $skew diffusions] 0]}] \
        [expr {$skew_gate - [dict get $skew gate_y]}]]
    lassign [dict get $skew diffusions] skew_a skew_b
    set skew_x [lindex [dict get $skew gates] 0]
    set skew_y [dict get $skew sd_y]
    set skew_top [expr {$skew_y + $w(xm6) / 2.0}]
    set skew_bottom [expr {$skew_y - $w(xm6) / 2.0}]

    # Well tie right of XM6, as wide as the loads, so that the thick oxide of both is one rectangle
    # (a notch there breaks TGO.e). Metal1 can't climb from the loads to XM6, whose wide gate
    # contact covers the middle, so the loads' vdd goes up in Metal5.
    set tie_x [expr {$skew_b + 0.45}]
    set tie_right [expr {$load_outb + 0.15}]
    tap n $tie_x $skew_bottom $tie_right $skew_top
    rect m1 $skew_b [expr {$skew_y - 0.1}] $tie_x [expr {$skew_y + 0.1}]
    drop $load_vdd $load_y metal2 metal5
    rect m5 [expr {$load_vdd - 0.15}] $load_y [expr {$load_vdd + 0.15}] $skew_y
    drop $load_vdd $skew_y metal5 metal3
    square via2 $skew_a $skew_y
    square via2 $skew_b $skew_y
    rect m3 [expr {$skew_a - 0.15}] [expr {$skew_y - 0.15}] [expr {$skew_b + 0.15}] [expr {$skew_y + 0.15}]
    pin_label vdd metal1 [expr {$tie_x + 0.15}] [expr {$skew_top - 0.3}]

    set well_left [expr {min($load_out, $skew_a) - 0.15 - 0.62}]
    set well_right [expr {$tie_right + 0.62}]
    rect nwell $well_left $well_bottom $well_right [expr {$skew_top + 0.62}]

    # kit inverter left of the row, its own well 0.62 um from the latch's
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    load lsup
    set inv_x [snap [expr {$well_left - 0.62 - 1.68}]]
    set inv_y $tie_y
    box values 0 0 0 0
    getcell sg13g2_inv_1 child 0 0 parent [um $inv_x] [um $inv_y]
    rect m1 [expr {$inv_x + 1.44}] [expr {$tie_y - 0.15}] $tie_left [expr {$tie_y + 0.15}]
    pin_label vddl metal1 [expr {$inv_x + 0.3}] [expr {$inv_y + 3.78}]

    # inb from the inverter's output to the left pair
    set y_x [expr {$inv_x + 0.97}]
    drop $y_x $pull_gate metal1 metal3
    drop $inb_a $pull_gate metal2 metal3
    rect m3 $y_x [expr {$pull_gate - 0.15}] $inb_a [expr {$pull_gate + 0.15}]

    # in from pin A out left in Metal2, then over the row in Metal3 to the right pair
    set a_x [expr {$inv_x + 0.48}]
    set a_y [expr {$inv_y + 1.68}]
    set in_x [expr {$inv_x + 0.05}]
    set in_y [expr {$pull_gate + 0.575}]
    drop $a_x $a_y metal1 metal2
    rect m2 [expr {$in_x - 0.15}] [expr {$a_y - 0.15}] $a_x [expr {$a_y + 0.15}]
    rect m2 [expr {$in_x - 0.15}] [expr {$a_y - 0.15}] [expr {$in_x + 0.15}] $in_y
    drop $in_x $in_y metal2 metal3
    rect m3 $in_x [expr {$in_y - 0.15}] $in_a [expr {$in_y + 0.15}]
    rect m3 [expr {$in_a - 0.15}] $pull_gate [expr {$in_a + 0.15}] $in_y
    drop $in_a $pull_gate metal2 metal3
    pin_label in metal2 $in_x [expr {$a_y + 0.6}]

    # out: Metal4 up from the row's out diffusion, to XM5, XM4 and the gate of XM3
    drop $out_x $out_y metal2 metal4
    drop $kick_out $out_y metal2 metal3
    rect m3 $out_x [expr {$out_y - 0.15}] $kick_out [expr {$out_y + 0.15}]
    square via3 $out_x $load_y
    drop $load_out $load_y metal2 metal3
    rect m3 $load_out [expr {$load_y - 0.15}] $out_x [expr {$load_y + 0.15}]
    rect m4 [expr {$out_x - 0.15}] $out_y [expr {$out_x + 0.15}] [expr {$skew_gate + 0.15}]
    rect m4 [expr {$out_x - 0.15}] [expr {$skew_gate - 0.15}] [expr {$load_gate_out + 0.15}] [expr {$skew_gate + 0.15}]
    rect m4 [expr {$load_gate_out - 0.15}] $load_gate [expr {$load_gate_out + 0.15}] $skew_gate
    drop $load_gate_out $load_gate metal2 metal4
    pin_label out metal3 [expr {($out_x + $kick_out) / 2.0}] $out_y

    # outb: Metal4 up from the row's outb diffusion, to the gates of XM5, XM4 and XM6 and to XM3
    drop $outb_x $kick_gate_y metal2 metal4
    drop $kick_gate $kick_gate_y metal2 metal3
    rect m3 $outb_x [expr {$kick_gate_y - 0.15}] $kick_gate [expr {$kick_gate_y + 0.15}]
    rect m4 [expr {$outb_x - 0.15}] $kick_gate_y [expr {$outb_x + 0.15}] [expr {$load_gate + 0.15}]
    square via3 $outb_x $load_y
    drop $load_outb $load_y metal2 metal3
    rect m3 $outb_x [expr {$load_y - 0.15}] $load_outb [expr {$load_y + 0.15}]
    square via3 $outb_x $load_gate
    drop $load_gate_outb $load_gate metal2 metal3
    rect m3 $load_gate_outb [expr {$load_gate - 0.15}] $outb_x [expr {$load_gate + 0.15}]
    drop $skew_x $skew_gate metal2 metal3
    rect m3 [expr {$skew_x - 0.15}] $load_gate [expr {$skew_x + 0.15}] $skew_gate
    pin_label outb metal3 [expr {($outb_x + $kick_gate) / 2.0}] $kick_gate_y
}
