# Magic extracts every finger as its own MOSFET. Fingers of one model, width and length
# whose gate, bulk and channel nets agree are one device: they become a single line with
# nf = the finger count, w = the total width, and the junction areas and perimeters of
# each net added up. Every other line (capacitors, resistors, MIM units) is copied as it
# is, so the wiring capacitance stays whole.

namespace eval merge {}

proc merge::fail {msg} { error $msg }

proc merge::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?([a-zA-Z]*)$} $text -> mant exp suffix]} {
        fail "$what: not a number: $text"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} { fail "$what: unknown unit suffix in $text" }
    return [expr {[string range $text 0 end-[string length $suffix]] * [dict get $scale $suffix]}]
}

# Joins continuation lines; returns the logical lines.
proc merge::logical_lines {text} {
    set out {}
    foreach line [split $text \n] {
        if {[string match "+*" $line]} {
            if {![llength $out]} { fail "continuation line with nothing before it" }
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

proc merge::merge {lines} {
    set out {}
    set groups [dict create]
    set order {}
    set nmos 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase "x*" [lindex $fields 0]] || [llength $fields] < 6
                || ![regexp {^sky130_fd_pr__[np]fet_} [lindex $fields 5]]} {
            lappend out [list line $line]
            continue
        }
        incr nmos
        lassign $fields name d g s b model
        set params [dict create]
        foreach p [lrange $fields 6 end] {
            if {![regexp {^([a-zA-Z]+)=(\S+)$} $p -> k v]} { fail "$name: unreadable parameter $p" }
            dict set params [string tolower $k] [number $v "$name $k"]
        }
        foreach k {w l ad as pd ps} {
            if {![dict exists $params $k]} { fail "$name: no $k" }
        }
        foreach k [dict keys $params] {
            if {$k ni {w l ad as pd ps}} { fail "$name: parameter $k is not merged" }
        }
        set w [dict get $params w]
        set l [dict get $params l]
        set ends [lsort [list $d $s]]
        set key [list $model $g $b {*}$ends [format %.6g $w] [format %.6g $l]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name d $d s $s n 0 area {} perim {}]
            lappend out [list group $key]
        }
        set grp [dict get $groups $key]
        dict incr grp n
        foreach {net a p} [list $d [dict get $params ad] [dict get $params pd] $s [dict get $params as] [dict get $params ps]] {
            set area [dict get $grp area]
            set perim [dict get $grp perim]
            dict set area $net [expr {([dict exists $area $net] ? [dict get $area $net] : 0.0) + $a}]
            dict set perim $net [expr {([dict exists $perim $net] ? [dict get $perim $net] : 0.0) + $p}]
            dict set grp area $area
            dict set grp perim $perim
        }
        dict set groups $key $grp
    }
    set text {}
    set nout 0
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend text $value
            continue
        }
        lassign $value model g b
        set w [lindex $value 5]
        set l [lindex $value 6]
        set grp [dict get $groups $value]
        set n [dict get $grp n]
        set d [dict get $grp d]
        set s [dict get $grp s]
        set area [dict get $grp area]
        set perim [dict get $grp perim]
        if {$d eq $s} {
            # drain and source on one net: half of it each
            set ad [expr {[dict get $area $d] / 2.0}]
            set as $ad
            set pd [expr {[dict get $perim $d] / 2.0}]
            set ps $pd
        } else {
            set ad [dict get $area $d]
            set as [dict get $area $s]
            set pd [dict get $perim $d]
            set ps [dict get $perim $s]
        }
        lappend text [format "%s %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            [dict get $grp name] $d $g $s $b $model [expr {$w * $n}] $l $n $ad $as $pd $ps]
        incr nout
    }
    return [list [join $text \n] $nmos $nout]
}

# A netlist's text, merged; fails on a netlist with no subcircuit or no MOSFET.
proc merge::text {text} {
    if {![regexp -line {^\s*\.subckt\s} $text]} { fail "no .subckt" }
    lassign [merge [logical_lines $text]] merged nmos nout
    if {$nmos == 0} { fail "no MOSFET" }
    return [list $merged $nmos $nout]
}

proc merge::main {argv} {
    if {[llength $argv] != 2} { fail "usage: tclsh layout/merge_fingers.tcl IN.spice OUT.spice" }
    lassign $argv in outpath
    if {[catch {open $in r} f]} { fail "cannot read $in" }
    set text [read $f]
    close $f
    if {[catch {text $text} result]} { fail "$in: $result" }
    lassign $result merged nmos nout
    file mkdir [file dirname $outpath]
    set f [open $outpath w]
    puts $f "* merged from $in by layout/merge_fingers.tcl (generated, do not edit)"
    puts $f $merged
    close $f
    puts "merge_fingers: $in: $nmos MOSFET fingers into $nout devices"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {merge::main $argv} msg]} {
        puts stderr "merge_fingers: ERROR: $msg"
        exit 1
    }
}
