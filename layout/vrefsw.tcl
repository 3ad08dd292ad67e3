# VREF pin switch: NAND, inverter, transmission gate and the pin's pull-down

source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join $root layout rows.tcl]

write_block vrefsw {
    cellname create vrefsw
    load vrefsw
    draw_rows vrefsw $root/cir/vrefsw.sp {
        {{xm11 xm7 xm8} {xm2}}
        {{xm9 xm10} {xm1} {xm12 xm3}}
    }
}
