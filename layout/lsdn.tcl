# Down-shifter: hv inverter on VDDL, then the kit's inverter

source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join $root layout rows.tcl]
source [file join $root layout inverter.tcl]

write_block lsdn {
    cellname create lsdn
    load lsdn
    set rows [draw_rows lsdn $root/cir/lsdn.sp {
        {{xm1}}
        {{xm2}}
    } {mid vddl vss} {out}]
    place_inverter $rows {a mid y out vdd vddl vss vss}
}
