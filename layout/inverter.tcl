# The kit's sg13g2_inv_1 right of a block's spines, its pins joined to them in Metal5

set inverter_clearance 0.8

# Net of each pin: {a NET y NET vdd NET vss NET}. A net with a spine is joined to it, any
# other is labelled at the pin as a port. Metal5 crosses the Metal3 tracks and Metal4 spines.
proc place_inverter {rows nets} {
    global wire inverter_clearance
    set parent [cellname list self]
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    load $parent

    set x [expr {[dict get $rows right] + $inverter_clearance}]
    set y [expr {[dict get $rows bottom] + 0.5}]
    box values 0 0 0 0
    getcell sg13g2_inv_1 child 0 0 parent [um $x] [um $y]

    # input pad, output strip above it, rails
    foreach {pin px py} {a 0.48 1.68 y 0.97 2.9 vdd 0.3 3.78 vss 0.3 0.0} {
        set net [dict get $nets $pin]
        set at_x [expr {$x + $px}]
        set at_y [expr {$y + $py}]
        if {![dict exists $rows spines $net]} {
            pin_label $net metal1 $at_x $at_y
            continue
        }
        set spine [dict get $rows spines $net]
        drop $at_x $at_y metal1 metal5
        rect metal5 [expr {$spine - $wire / 2.0}] [expr {$at_y - $wire / 2.0}] $at_x [expr {$at_y + $wire / 2.0}]
        square via4 $spine $at_y
        rect m4 [expr {$spine - $wire / 2.0}] [expr {$at_y - $wire / 2.0}] [expr {$spine + $wire / 2.0}] [dict get $rows top]
    }
}
