# Device sizes from the schematic netlists, so a resize in cir/ needs no edit here

# "2.6u" -> 2.6 (um); plain numbers are metres
proc netlist_um {value} {
    if {[regexp {^([-0-9.eE+]+)u$} $value -> number]} {
        return [expr {double($number)}]
    }
    return [expr {double($value) * 1e6}]
}

# Every X instance of one .subckt: name -> {model M nodes {...} w W l L ng N b B}
proc netlist_devices {path subckt} {
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set devices [dict create]
    set inside 0
    foreach line $lines {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $subckt}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^x} $line]} {
            continue
        }
        set nodes {}
        set params [dict create ng 1 b 0]
        set model ""
        foreach word [lrange $line 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set device [dict create model $model nodes $nodes ng [dict get $params ng] b [dict get $params b]]
        foreach key {w l} {
            if {[dict exists $params $key]} {
                dict set device $key [netlist_um [dict get $params $key]]
            }
        }
        dict set devices [string tolower [lindex $line 0]] $device
    }
    if {[dict size $devices] == 0} {
        error "netlist_devices: no devices of $subckt in $path"
    }
    return $devices
}
