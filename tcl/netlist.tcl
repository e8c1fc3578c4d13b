namespace eval netlist {}

# Element lines of one subcircuit, continuation lines joined: a list of dicts with
# name, nodes and model (the last field that is not key=value).
proc netlist::elements {path subckt} {
    if {[catch {open $path r} f]} { error "cannot read netlist $path" }
    set text [read $f]
    close $f
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set found 0
    set out {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $fields]} continue
        set head [lindex $fields 0]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq [string tolower $subckt]}]
            if {$inside} { set found 1 }
            continue
        }
        if {$head eq ".ends"} { set inside 0; continue }
        if {!$inside || ![regexp {^[xm]} $head]} continue
        set plain [lsearch -all -inline -not $fields *=*]
        lappend out [dict create name $head nodes [lrange $plain 1 end-1] model [lindex $plain end]]
    }
    if {!$found} { error "no subcircuit $subckt in $path" }
    return $out
}

# MOSFETs of a subcircuit (model given) whose gate is on net gate and whose channel joins
# nets a and b, in either order. Returns {name sign} pairs: sign 1 when the drain is on a,
# so sign * id is the current from a to b.
proc netlist::mos_between {elements model gate a b} {
    set out {}
    foreach e $elements {
        if {[dict get $e model] ne $model || [llength [dict get $e nodes]] != 4} continue
        lassign [dict get $e nodes] d g s
        if {$g ne $gate} continue
        if {$d eq $a && $s eq $b} {
            lappend out [list [dict get $e name] 1]
        } elseif {$d eq $b && $s eq $a} {
            lappend out [list [dict get $e name] -1]
        }
    }
    return $out
}

# As mos_between, but a lookup that finds nothing is an error naming what was sought.
proc netlist::mos_required {elements model gate a b} {
    set found [mos_between $elements $model $gate $a $b]
    if {![llength $found]} { error "no $model gated by $gate between $a and $b" }
    return $found
}

# ngspice's name for an operating-point parameter of a kit MOSFET instance at path
# (for example xchan.xvm).
proc netlist::probe {path name model param} {
    if {[string match x* $name]} {
        return "@m.$path.$name.m$model\[$param\]"
    }
    return "@m.$path.$name\[$param\]"
}
