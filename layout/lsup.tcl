# Up-shifter: the kit's inverter on VDDL drives the hv latch

source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join $root layout rows.tcl]
source [file join $root layout inverter.tcl]

write_block lsup {
    cellname create lsup
    load lsup
    set rows [draw_rows lsup $root/cir/lsup.sp {
        {{xm3 xm4} {xm6}}
        {{xm1 xm2 xm2 xm1} {xm5}}
    } {in inb vss} {vddl}]
    place_inverter $rows {a in y inb vdd vddl vss vss}
}
