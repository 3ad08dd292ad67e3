# Drawing primitives shared by the block scripts: rectangles, via stacks, labels and kit devices

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout netlist.tcl]

# A block's body runs at the global level, where a variable of these names would replace them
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
    set ::block $name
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

# One generated kit device, its cell named after the block and the device because the generator's
# short hashed names can collide and then hand back an older cell. Options are the generator's
# (w is per finger). Returns the cell and its contact points about the cell's origin:
# {cell C diffusions {x ...} sd_y Y gates {x ...} gate_y Y bottom Y top Y left X right X}.
proc device {name model args} {
    set options [dict merge {m 1 nf 1 topc 1 botc 0 guard 0 conn_gates 0} $args]
    set generated [magic::gencell_makecell sg13g2::$model {*}$options]
    set cell "${::block}_$name"
    cellname rename $generated $cell
    load $cell
    select top cell
    lassign [box values] left bottom right top
    select clear
    set nf [dict get $options nf]
    set suffix [expr {$nf > 1 ? 0 : ""}]
    findlabel D$suffix
    lassign [box values] first_x sd_y
    findlabel G$suffix
    lassign [box values] gate_x gate_y
    load $::block

    set pitch [expr {2.0 * ($gate_x - $first_x)}]
    set diffusions {}
    set gates {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend diffusions [expr {$first_x + $index * $pitch}]
        if {$index < $nf} {
            lappend gates [expr {$gate_x + $index * $pitch}]
        }
    }
    return [dict create cell $cell diffusions $diffusions sd_y $sd_y gates $gates gate_y $gate_y \
        bottom $bottom top $top left $left right $right]
}

# Places a device's origin at (x, y) and returns its contact points there
proc place {device x y} {
    set x [snap $x]
    set y [snap $y]
    box values 0 0 0 0
    getcell [dict get $device cell] child 0 0 parent [um $x] [um $y]
    set placed $device
    dict set placed diffusions [lmap value [dict get $device diffusions] {expr {$x + $value}}]
    dict set placed gates [lmap value [dict get $device gates] {expr {$x + $value}}]
    foreach key {sd_y gate_y bottom top} {
        dict set placed $key [expr {$y + [dict get $device $key]}]
    }
    foreach key {left right} {
        dict set placed $key [expr {$x + [dict get $device $key]}]
    }
    return $placed
}

# Substrate (p) or well (n) tie of hv diffusion, contacted along its length and covered in Metal1
proc tap {kind x0 y0 x1 y1} {
    lassign [expr {$kind eq "p" ? {hvpsd hvpsc} : {hvnsd hvnsc}}] diffusion contact
    rect $diffusion $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set middle [expr {($y0 + $y1) / 2.0}]
        rect $contact [expr {$x0 + 0.07}] [expr {$middle - 0.08}] [expr {$x1 - 0.07}] [expr {$middle + 0.08}]
    } else {
        set middle [expr {($x0 + $x1) / 2.0}]
        rect $contact [expr {$middle - 0.08}] [expr {$y0 + 0.07}] [expr {$middle + 0.08}] [expr {$y1 - 0.07}]
    }
    rect m1 $x0 $y0 $x1 $y1
}
