# Down-shifter: hv inverter on VDDL, then the kit's inverter

source [file join [file dirname [file normalize [info script]]] draw.tcl]

write_block lsdn {
    cellname create lsdn
    load lsdn
    set sizes [netlist_devices $root/cir/lsdn.sp lsdn]

    # kit inverter at the origin. Its taps tie the substrate and the well, which XM1 shares.
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    load lsdn
    box values 0 0 0 0
    getcell sg13g2_inv_1 child 0 0 parent 0 0
    pin_label out metal1 0.97 2.9

    # XM2 low and XM1 in the well above, gates facing. The thick oxide grows 0.27 um round their
    # diffusions and must stay 0.27 um from the inverter's, hence the 0.6 um gap.
    # Metal1 only, no vias: the generator's small Metal2 pads would be under the minimum area
    set bare {viasrc 0 viadrn 0 viagate 0}
    set pull [device xm2 sg13_hv_nmos w [dict get $sizes xm2 w] l [dict get $sizes xm2 l] {*}$bare]
    set gate_x [expr {-0.6 - [dict get $pull right]}]
    set pull [place $pull $gate_x [expr {0.65 - [dict get $pull sd_y]}]]
    set pull_top [expr {0.65 + [dict get $sizes xm2 w] / 2.0}]
    set load [device xm1 sg13_hv_pmos w [dict get $sizes xm1 w] l [dict get $sizes xm1 l] topc 0 botc 1 {*}$bare]
    set load_y [expr {$pull_top + 1.24 + [dict get $sizes xm1 w] / 2.0}]
    set load [place $load $gate_x [expr {$load_y - [dict get $load sd_y]}]]
    lassign [dict get $pull diffusions] vss_x mid_x
    lassign [dict get $load diffusions] vddl_x load_mid_x

    # in
    rect m1 [expr {$gate_x - 0.19}] [dict get $pull gate_y] [expr {$gate_x + 0.19}] [dict get $load gate_y]
    pin_label in metal1 $gate_x [expr {([dict get $pull gate_y] + [dict get $load gate_y]) / 2.0}]

    # mid to pin A, clear of the wide gate contact of XM2
    set mid_wire -0.5
    rect m1 $mid_x 0.55 $mid_wire 0.88
    rect m1 [expr {$mid_wire - 0.1}] 0.55 [expr {$mid_wire + 0.1}] [expr {$load_y + 0.1}]
    rect m1 $load_mid_x [expr {$load_y - 0.1}] $mid_wire [expr {$load_y + 0.1}]
    rect m1 $mid_wire 1.58 0.625 1.78

    # sources to the inverter's rails
    rect m1 [expr {$vss_x - 0.1}] -0.15 [expr {$vss_x + 0.1}] 0.65
    rect m1 [expr {$vss_x - 0.1}] -0.15 0.3 0.15
    rect m1 [expr {$vddl_x - 0.1}] $load_y [expr {$vddl_x + 0.1}] 3.93
    rect m1 [expr {$vddl_x - 0.1}] 3.63 0.3 3.93
    pin_label vss metal1 0.72 0.0
    pin_label vddl metal1 0.72 3.78
}
