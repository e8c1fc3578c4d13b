# The decks write their vectors on a grid of exactly npc points a carrier cycle, from t = 0.
namespace eval carrier {}

# Stop the post with a reason and no figure, so the row that needs it fails.
proc carrier::fail {msg} {
    puts "no figure: $msg"
    exit 0
}

# Rows of a wrdata file as lists of numbers; every line must hold ncol plain finite
# decimal numbers (nan, inf and text are refused, naming the line).
proc carrier::read_rows {path ncol} {
    if {![file exists $path]} { fail "missing $path" }
    set f [open $path]
    set rows {}
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $ncol} {
            close $f
            fail "$path line $n: expected $ncol fields: $line"
        }
        foreach x $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $x]} {
                close $f
                fail "$path line $n: not a number: $x"
            }
        }
        lappend rows $fields
    }
    close $f
    return $rows
}

# Complex amplitude {I Q} of each whole carrier cycle of column col (wrdata writes
# time and value pairs, so the value of vector j is column 2j+1). v = I cos + Q sin.
proc carrier::cycles {rows col fc npc} {
    set pi [expr {acos(-1)}]
    set ncyc [expr {[llength $rows] / $npc}]
    set out {}
    for {set k 0} {$k < $ncyc} {incr k} {
        set si 0.0
        set sq 0.0
        for {set n 0} {$n < $npc} {incr n} {
            set row [lindex $rows [expr {$k*$npc + $n}]]
            set w [expr {2*$pi*$fc*[lindex $row 0]}]
            set v [lindex $row $col]
            set si [expr {$si + $v*cos($w)}]
            set sq [expr {$sq + $v*sin($w)}]
        }
        lappend out [list [expr {2.0*$si/$npc}] [expr {2.0*$sq/$npc}]]
    }
    return $out
}

# Mean of complex amplitudes list[first..last] (cycle indices, inclusive).
proc carrier::mean {amps first last} {
    set si 0.0
    set sq 0.0
    set n 0
    foreach c [lrange $amps $first $last] {
        set si [expr {$si + [lindex $c 0]}]
        set sq [expr {$sq + [lindex $c 1]}]
        incr n
    }
    if {$n == 0} { fail "no cycle in $first .. $last" }
    return [list [expr {$si/$n}] [expr {$sq/$n}]]
}

proc carrier::mag {c} { return [expr {hypot([lindex $c 0], [lindex $c 1])}] }

# Wrap degrees into (-180, 180].
proc carrier::wrap {d} {
    set d [expr {fmod($d + 180.0, 360.0)}]
    if {$d <= 0} { set d [expr {$d + 360.0}] }
    return [expr {$d - 180.0}]
}

# {dB degrees} of complex a against complex b.
proc carrier::compare {a b} {
    set ma [mag $a]
    set mb [mag $b]
    if {$ma == 0 || $mb == 0} { return {1e9 1e9} }
    set db [expr {20*log10($ma/$mb)}]
    set dp [wrap [expr {(atan2([lindex $a 1], [lindex $a 0]) - atan2([lindex $b 1], [lindex $b 0]))*180.0/acos(-1)}]]
    return [list $db $dp]
}

# Power in dBm of a differential peak amplitude into 100 ohm: Vpk^2 / (2 * 100).
proc carrier::dbm100 {vpk} {
    if {$vpk <= 0} { return -1e9 }
    return [expr {10*log10($vpk*$vpk/200.0/1e-3)}]
}

# Every row must sit on the grid of npc points a carrier cycle from t = 0 that cycles
# assumes (time in column 0, to 1 % of a step).
proc carrier::check_grid {rows fc npc} {
    set dt [expr {1.0/($npc*$fc)}]
    set n 0
    foreach row $rows {
        if {abs([lindex $row 0] - $n*$dt) > 0.01*$dt} {
            fail [format "row %d at %s s is off the %g ps grid" $n [lindex $row 0] [expr {$dt*1e12}]]
        }
        incr n
    }
}

# Crossings of a logic source (column col) through half its swing, in time order: a list
# of {t dir t_start}, dir 1 rising and -1 falling, t at the crossing (linear between
# samples), t_start the last sample before it still within 10 % of the swing of the old
# level, where the source starts to move. A source that never moves has none.
proc carrier::edges {rows col} {
    set vals [lmap row $rows { lindex $row $col }]
    if {![llength $vals]} { return {} }
    set lo [tcl::mathfunc::min {*}$vals]
    set hi [tcl::mathfunc::max {*}$vals]
    set swing [expr {$hi - $lo}]
    if {$swing <= 0} { return {} }
    set mid [expr {$lo + 0.5*$swing}]
    set high [expr {[lindex $vals 0] > $mid}]
    set out {}
    for {set n 1} {$n < [llength $vals]} {incr n} {
        set v [lindex $vals $n]
        if {$v == $mid || ($v > $mid) == $high} continue
        set high [expr {!$high}]
        set a [expr {[lindex $vals $n-1] - $mid}]
        set b [expr {$v - $mid}]
        set t0 [lindex $rows $n-1 0]
        set t [expr {$t0 + ([lindex $rows $n 0] - $t0)*$a/($a - $b)}]
        set old [expr {$high ? $lo : $hi}]
        set j [expr {$n - 1}]
        while {$j > 0 && abs([lindex $vals $j] - $old) > 0.1*$swing} { incr j -1 }
        lappend out [list $t [expr {$high ? 1 : -1}] [lindex $rows $j 0]]
    }
    return $out
}

# Index of the last cycle in first..last outside tol_db and tol_deg of complex ref, or -1.
proc carrier::last_outside {amps ref first last tol_db tol_deg} {
    set out -1
    for {set k $first} {$k <= $last} {incr k} {
        lassign [compare [lindex $amps $k] $ref] db dp
        if {abs($db) > $tol_db || abs($dp) > $tol_deg} { set out $k }
    }
    return $out
}
