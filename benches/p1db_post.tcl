#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. tcl carrier.tcl]

namespace eval p1db {
    variable fc 2.44e9
    variable npc 40
    variable nstep 19
    variable cps 20
}

# Output level (dB of the output amplitude) where gain(dB) list first falls 1 dB below
# its small-signal value, interpolated; {} when it never does.
proc p1db::one_db {gains outs} {
    set g0 [expr {([lindex $gains 0] + [lindex $gains 1] + [lindex $gains 2])/3.0}]
    for {set k 1} {$k < [llength $gains]} {incr k} {
        set d1 [expr {$g0 - [lindex $gains $k]}]
        if {$d1 >= 1.0} {
            set d0 [expr {$g0 - [lindex $gains [expr {$k-1}]]}]
            set f [expr {$d1 > $d0 ? (1.0 - $d0)/($d1 - $d0) : 0.0}]
            set o0 [lindex $outs [expr {$k-1}]]
            return [expr {$o0 + $f*([lindex $outs $k] - $o0)}]
        }
    }
    return {}
}

# Each block's gain is its own output over its input amplitude, and its 1 dB output level
# is referred to rf_out by the small-signal gain from that block's output onward.

proc p1db::db {x} { return [expr {20*log10($x)}] }

# Carrier amplitude of vin, vvm, vs1 and vout at each input step (the mean over the
# second half of the step's cycles), as a dict of lists.
proc p1db::levels {path} {
    variable fc
    variable npc
    variable nstep
    variable cps
    set rows [carrier::read_rows $path 8]
    set out [dict create]
    foreach {name col} {vin 1 vvm 3 vs1 5 vout 7} {
        set amps [carrier::cycles $rows $col $fc $npc]
        if {[llength $amps] < $nstep*$cps} { carrier::fail "[file tail $path]: [llength $amps] cycles, $nstep*$cps needed" }
        set levels {}
        for {set k 0} {$k < $nstep} {incr k} {
            set c [carrier::mean $amps [expr {$k*$cps + $cps/2}] [expr {$k*$cps + $cps - 1}]]
            lappend levels [carrier::mag $c]
        }
        dict set out $name $levels
    }
    return $out
}

proc p1db::main {} {
    variable fc
    variable npc
    variable nstep
    variable cps
    global env
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

    set figures {}
    foreach pair {a b} {
        array set lv [levels [file join $dir p1db_$pair.dat]]
        # channel
        set s21 {}
        set pout {}
        for {set k 0} {$k < $nstep} {incr k} {
            set p [carrier::dbm100 [lindex $lv(vout) $k]]
            lappend pout $p
            lappend s21 [expr {$p - (-30 + 2*$k)}]
        }
        set op [one_db $s21 $pout]
        if {$op eq ""} { carrier::fail "pair $pair does not compress 1 dB inside the sweep" }
        set op1db($pair) $op
        set gss($pair) [expr {([lindex $s21 0] + [lindex $s21 1] + [lindex $s21 2])/3.0}]
        # blocks: input, output, referred to rf_out by the small-signal gain after the block
        foreach {blk in out} {vm_core vin vvm stage1 vvm vs1 stage2 vs1 vout} {
            set g {}
            set o {}
            for {set k 0} {$k < $nstep} {incr k} {
                lappend g [db [expr {[lindex $lv($out) $k]/[lindex $lv($in) $k]}]]
                lappend o [db [lindex $lv($out) $k]]
            }
            set after [db [expr {[lindex $lv(vout) 0]/[lindex $lv($out) 0]}]]
            set x [one_db $g $o]
            if {$x eq ""} {
                puts "$blk, pair $pair: less than 1 dB of compression inside the sweep"
            } else {
                lappend figures ${blk}_${pair}_op1db_dbm [carrier::dbm100 [expr {pow(10, ($x + $after)/20.0)}]]
            }
        }
    }
    puts [format "op1db_dbm = %.3f" [expr {min($op1db(a), $op1db(b))}]]
    puts [format "op1db_a_dbm = %.3f" $op1db(a)]
    puts [format "op1db_b_dbm = %.3f" $op1db(b)]
    puts [format "gain_ss_a_db = %.3f" $gss(a)]
    puts [format "gain_ss_b_db = %.3f" $gss(b)]
    foreach {name value} $figures { puts [format "%s = %.3f" $name $value] }
}

# run as a script, not when sourced by the tests
if {[file normalize $argv0] eq [file normalize [info script]]} { p1db::main }
