# Drawing primitives shared by the block scripts: rectangles, via stacks, labels and kit devices

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout netlist.tcl]

set wire 0.3
set metals {metal1 metal2 metal3 metal4 metal5}
set vias {via1 via2 via3 via4}

# On the 5 nm grid
proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format %.3fum [snap $value]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Square of wire width centred on a point
proc square {layer x y} {
    set half [expr {$::wire / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin_label {text layer x y} {
    square $layer $x $y
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# Vias from one metal to another at a point. The metals between get pads of their minimum area,
# which a bare via square is under.
proc drop {x y from to} {
    set first [lsearch $::metals $from]
    set last [lsearch $::metals $to]
    if {$first < 0 || $last < 0} {
        error "drop: no via stack from $from to $to"
    }
    set low [expr {min($first, $last)}]
    set high [expr {max($first, $last)}]
    for {set level $low} {$level < $high} {incr level} {
        square [lindex $::vias $level] $x $y
        if {$level > $low} {
            rect [lindex $::metals $level] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    square $to $x $y
}

# Port names of one .subckt, continuation lines joined
proc subckt_ports {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        set words [string tolower [string trim [lindex [split $line "\$"] 0]]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
            return [lsearch -all -inline -not [lrange $words 2 end] *=*]
        }
    }
    error "subckt_ports: no .subckt $name in $path"
}

# Writes the open top cell as build/layout/NAME_magic.gds, or exits with the error of the script's body
proc write_block {name body} {
    if {[catch {
        uplevel #0 $body
        file mkdir [file join $::root build layout]
        load $name
        gds write [file join $::root build layout ${name}_magic.gds]
    } problem]} {
        puts stderr "$name.tcl: $problem"
        exit 1
    }
    quit -noprompt
}
