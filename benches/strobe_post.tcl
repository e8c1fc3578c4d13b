#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. tcl carrier.tcl]

namespace eval strobe {
    variable fc 2.44e9
    variable npc 40
    # settled windows: two of 5 cycles (2.05 ns) each, the later one ending where the next
    # change starts (or at the end of the run)
    variable window 5
    variable tol_db 0.5
    variable tol_deg 3.0
    variable agree_db 0.05
    variable agree_deg 0.3
    variable agree_dac 0.01
    # a change that moves the carrier less than this was not applied
    variable moved_db 0.1
    variable moved_deg 1.0
}

# The changes in time order, as {name t_edge t_start}. The code edge is the 50 % point of
# the source's swing, ahead of the fixture's 1 kohm; t_start is where that source leaves
# its old level by 10 % of the swing. The deck drives both sign bits from one waveform
# (v(vm6), column 5) and a = 16 <-> 15 as vm4 against vm3..vm0 (v(vm4), column 7).
proc strobe::changes {rows} {
    set found {}
    foreach {col what names} {5 "sign bits" {-1 sign_down 1 sign_up} 7 "vm4" {-1 a16_15 1 a15_16}} {
        set edges [carrier::edges $rows $col]
        set dirs [lmap e $edges { lindex $e 1 }]
        if {[lsort $dirs] ne {-1 1}} {
            carrier::fail "$what: expected one falling and one rising edge, found [llength $edges] edges"
        }
        foreach e $edges {
            lassign $e t dir start
            lappend found [list [dict get $names $dir] $t $start]
        }
    }
    return [lsort -real -index 1 $found]
}

# Mean of column col over the rows with t0 <= t < t1.
proc strobe::mean_rows {rows col t0 t1} {
    set sum 0.0
    set n 0
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $t0 && $t < $t1} {
            set sum [expr {$sum + [lindex $row $col]}]
            incr n
        }
    }
    if {!$n} { carrier::fail "no sample in $t0 .. $t1" }
    return [expr {$sum/$n}]
}

# Least value of column col over the rows with t0 <= t <= t1.
proc strobe::least {rows col t0 t1} {
    set out {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $t0 && $t <= $t1 && ($out eq "" || [lindex $row $col] < $out)} { set out [lindex $row $col] }
    }
    if {$out eq ""} { carrier::fail "no sample in $t0 .. $t1" }
    return $out
}

# Settled carrier over the two windows of cycles that end at or before t_stop:
# {ref late k_first_of_ref k_last}; a change too short for both windows gives no figure.
proc strobe::windows {amps t_from t_stop} {
    variable fc
    variable window
    # a stop on a cycle's end, give or take rounding, keeps that cycle
    set k_last [expr {int(floor($t_stop*$fc + 1e-6)) - 1}]
    set k_ref [expr {$k_last - $window + 1}]
    set k_late [expr {$k_ref - $window}]
    if {$k_late/$fc < $t_from} {
        carrier::fail [format "%.2f ns to %.2f ns is too short for two settled windows" \
            [expr {$t_from*1e9}] [expr {$t_stop*1e9}]]
    }
    if {$k_last >= [llength $amps]} { carrier::fail "the run ends before [format %.2f [expr {$t_stop*1e9}]] ns" }
    return [list [carrier::mean $amps $k_ref $k_last] [carrier::mean $amps $k_late [expr {$k_ref - 1}]] $k_ref $k_last]
}

proc strobe::main {} {
    variable fc
    variable npc
    variable tol_db
    variable tol_deg
    variable agree_db
    variable agree_deg
    variable agree_dac
    variable moved_db
    variable moved_deg
    global env
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

    # columns (wrdata pairs): vout = v(rf_outp) - v(rf_outn), DAC total current, the sign
    # source and the vm4 source
    set rows [carrier::read_rows [file join $dir strobe.dat] 8]
    if {[llength $rows] < 2*$npc} { carrier::fail "strobe.dat holds [llength $rows] rows" }
    carrier::check_grid $rows $fc $npc
    set amps [carrier::cycles $rows 1 $fc $npc]
    set changes [changes $rows]
    set t_run [lindex $rows end 0]

    # the channel must have settled from its operating point before the first change
    lassign [windows $amps 0.0 [lindex $changes 0 2]] old late
    lassign [carrier::compare $late $old] ddb ddeg
    if {abs($ddb) > $agree_db || abs($ddeg) > $agree_deg} {
        carrier::fail [format "not settled before the first change: %.3f dB, %.2f deg between windows" $ddb $ddeg]
    }

    # A change lasts from its code edge until the next change starts (or the run ends).
    # Its new state is the settled carrier in its last window; the settling time is the
    # end of the last cycle outside 0.5 dB and 3 deg of it, less the code edge. The DAC
    # figure is the least total current over the change against its mean in the same
    # window. Lines are printed at the end, so a failure on the way prints no figure.
    set out {}
    set fracs {}
    set times {}
    for {set i 0} {$i < 4} {incr i} {
        lassign [lindex $changes $i] name t_edge
        set t_stop [expr {$i < 3 ? [lindex $changes $i+1 2] : $t_run}]
        lassign [windows $amps $t_edge $t_stop] ref late k_ref k_last

        lassign [carrier::compare $ref $old] mdb mdeg
        set old $ref
        if {abs($mdb) < $moved_db && abs($mdeg) < $moved_deg} {
            lappend out [format "no figure: %s: the carrier moved only %.3f dB, %.2f deg" $name $mdb $mdeg]
            continue
        }

        set t_ref [expr {$k_ref/$fc}]
        set t_end [expr {($k_last + 1)/$fc}]
        set settled [mean_rows $rows 3 $t_ref $t_end]
        set before [mean_rows $rows 3 [expr {2*$t_ref - $t_end}] $t_ref]
        if {$settled <= 0 || abs($before - $settled) > $agree_dac*$settled} {
            lappend out [format "no figure: dac_frac_%s: DAC current %.4g A in the last window, %.4g A before" $name $settled $before]
        } else {
            set frac [expr {[least $rows 3 $t_edge $t_stop]/$settled}]
            lappend out [format "dac_frac_%s = %.4f" $name $frac]
            lappend fracs $frac
        }

        lassign [carrier::compare $late $ref] ddb ddeg
        if {abs($ddb) > $agree_db || abs($ddeg) > $agree_deg} {
            lappend out [format "no figure: settle_ns_%s: not settled, %.3f dB and %.2f deg between windows" $name $ddb $ddeg]
            continue
        }
        set k [carrier::last_outside $amps $ref [expr {int(floor($t_edge*$fc))}] $k_last $tol_db $tol_deg]
        set ts [expr {$k < 0 ? 0.0 : max(0.0, ($k + 1)/$fc - $t_edge)}]
        lappend out [format "settle_ns_%s = %.3f" $name [expr {$ts*1e9}]]
        lappend times $ts
    }

    # the worst of the four, only when every change gave its figure
    if {[llength $fracs] == 4} {
        lappend out [format "dac_min_frac = %.4f" [tcl::mathfunc::min {*}$fracs]]
    } else {
        lappend out "no figure: dac_min_frac: [expr {4 - [llength $fracs]}] of the changes gave none"
    }
    if {[llength $times] == 4} {
        lappend out [format "settle_ns = %.3f" [expr {[tcl::mathfunc::max {*}$times]*1e9}]]
    } else {
        lappend out "no figure: settle_ns: [expr {4 - [llength $times]}] of the changes gave none"
    }
    puts [join $out \n]
}

# run as a script, not when sourced by the tests
if {[file normalize $argv0] eq [file normalize [info script]]} { strobe::main }
