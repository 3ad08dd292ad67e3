# Comparator: input pair and mirror load each in common centroid between dummies

source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join $root layout rows.tcl]

write_block cmp {
    cellname create cmp
    load cmp
    draw_rows cmp $root/cir/cmp.sp {
        {{xmd3 xm3 xm4 xm4 xm3 xmd4} {xmpc} {xmpe} {xm5} {xmpu}}
        {{xmd1 xm2 xm1 xm1 xm2 xm2 xm1 xm1 xm2 xmd2} {xmts xmt1 xmt2} {xmnd xm6} {xmnk xmpd}}
    }
}
