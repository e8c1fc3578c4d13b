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

# MOSFETs of a subcircuit (model given) whose channel joins nets a and b, in either order,
# and whose gate is on net gate; gate * takes any gate, and b * any other end. Returns
# {name sign} pairs: sign 1 when the drain is on a, so sign * id is the current from a
# to b.
proc netlist::mos_between {elements model gate a b} {
    set out {}
    foreach e $elements {
        if {[dict get $e model] ne $model || [llength [dict get $e nodes]] != 4} continue
        lassign [dict get $e nodes] d g s
        if {$gate ne "*" && $g ne $gate} continue
        if {$d eq $a && ($b eq "*" || $s eq $b)} {
            lappend out [list [dict get $e name] 1]
        } elseif {$s eq $a && ($b eq "*" || $d eq $b)} {
            lappend out [list [dict get $e name] -1]
        }
    }
    return $out
}

# As mos_between, but a lookup that finds nothing is an error naming what was sought.
proc netlist::mos_required {elements model gate a b} {
    set found [mos_between $elements $model $gate $a $b]
    if {![llength $found]} {
        if {$gate eq "*"} { error "no $model between $a and $b" }
        error "no $model gated by $gate between $a and $b"
    }
    return $found
}

# Device probes in a deck are look-ups by the nets a device joins, so that a deck reads the
# same devices in a schematic and in an extracted netlist (which renumbers devices but
# keeps net names):
#   %id(PATH SUBCKT KIND GATE A B)    sum of |id| of the matching devices, in parentheses
#   %save(PATH SUBCKT KIND GATE A B)  their id vectors, for a save line
# KIND is nfet or pfet; GATE may be * (any gate) and B may be * (any net), so
# "%id(xchan.xbias bias pfet * vdd *)" is the bias's whole supply current through its
# pfets. A look-up that finds no device is an error.
proc netlist::expand_probes {path text} {
    set cache [dict create]
    set out {}
    set at 0
    foreach {whole what spec} [regexp -all -inline -indices {%(id|save)\(([^)]*)\)} $text] {
        append out [string range $text $at [expr {[lindex $whole 0] - 1}]]
        set args [string range $text {*}$spec]
        if {[llength $args] != 6} { error "look-up \"$args\" needs PATH SUBCKT KIND GATE A B" }
        lassign $args inst subckt kind gate a b
        if {$kind ni {nfet pfet}} { error "look-up \"$args\": $kind is not nfet or pfet" }
        if {![dict exists $cache $subckt]} { dict set cache $subckt [elements $path $subckt] }
        set model sky130_fd_pr__${kind}_01v8
        if {[catch {mos_required [dict get $cache $subckt] $model $gate $a $b} found]} {
            error "$found in $subckt of $path"
        }
        set vectors [lmap x $found { probe $inst [lindex $x 0] $model id }]
        if {[string range $text {*}$what] eq "id"} {
            append out "([join [lmap v $vectors { string cat "abs($v)" }] { + }])"
        } else {
            append out [join $vectors]
        }
        set at [expr {[lindex $whole 1] + 1}]
    }
    append out [string range $text $at end]
    return $out
}

# ngspice's name for an operating-point parameter of a kit MOSFET instance at path
# (for example xchan.xvm).
proc netlist::probe {path name model param} {
    if {[string match x* $name]} {
        return "@m.$path.$name.m$model\[$param\]"
    }
    return "@m.$path.$name\[$param\]"
}
