#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. tcl carrier.tcl]

namespace eval wake {
    variable fc 2.44e9
    variable npc 40
    variable t_en 20e-9
    variable t_end 500e-9
    variable window 100e-9
}

# Settling of a sampled waveform (rows of time and value): the final value is the mean of
# the samples in [tf0, tf1], and the result is the last sample time at which the value
# lies more than tol (relative) from it, less t0; 0 if no sample after t0 does.
proc wake::settle {rows tf0 tf1 tol t0} {
    set sum 0.0
    set n 0
    foreach row $rows {
        lassign $row t v
        if {$t >= $tf0 && $t <= $tf1} {
            set sum [expr {$sum + $v}]
            incr n
        }
    }
    if {$n == 0} { carrier::fail "no sample in $tf0 .. $tf1" }
    set fin [expr {$sum/$n}]
    if {$fin == 0.0} { carrier::fail "final value is zero" }
    set last $t0
    foreach row $rows {
        lassign $row t v
        if {abs($v - $fin) > $tol*abs($fin)} { set last $t }
    }
    return [list $fin [expr {max(0.0, $last - $t0)}]]
}

# The carrier cycle by cycle (cycle k spans [k, k+1]/fc), its settled mean over the last
# window, and its mean over the window before: {amps ref late}.
proc wake::track {path} {
    variable fc
    variable npc
    variable t_end
    variable window
    set amps [carrier::cycles [carrier::read_rows $path 2] 1 $fc $npc]
    set c_late [expr {int(ceil(($t_end - 2*$window)*$fc))}]
    set c_ref [expr {int(ceil(($t_end - $window)*$fc))}]
    set c_end [expr {int(floor($t_end*$fc)) - 1}]
    if {[llength $amps] <= $c_end} { carrier::fail "only [llength $amps] carrier cycles in [file tail $path]" }
    return [list $amps [carrier::mean $amps $c_ref $c_end] [carrier::mean $amps $c_late [expr {$c_ref - 1}]]]
}

proc wake::main {} {
    variable fc
    variable t_en
    variable t_end
    variable window
    global env
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

    # power-down operating point: every mirror gate and vcm at vss
    # (wrdata writes a scale and value pair of columns for each vector)
    set pd [lindex [carrier::read_rows [file join $dir pd_op.txt] 10] 0]
    foreach {name col} {vcm 1 vbn_dac 3 vbn_d1 5 vbn_d2 7} {
        set v [lindex $pd $col]
        if {abs($v) > 0.05} { carrier::fail "power-down operating point leaves $name at $v V" }
    }

    # vcm to 1% of its mean over the last window
    set t_ref [expr {$t_end - $window}]
    set t_late [expr {$t_end - 2*$window}]
    set vcm [carrier::read_rows [file join $dir vcm.dat] 2]
    if {[lindex $vcm end 0] < $t_end - 1e-9} { carrier::fail [format "vcm.dat ends before %g ns" [expr {$t_end*1e9}]] }
    lassign [settle $vcm $t_ref $t_end 0.01 $t_en] fin ts
    if {$fin < 0.5} { carrier::fail "vcm settles at $fin V" }
    puts [format "vcm_settle_ns = %.2f" [expr {$ts*1e9}]]

    lassign [track [file join $dir wake.dat]] amps ref late
    set ncyc [llength $amps]
    lassign [carrier::compare $late $ref] ddb ddeg
    if {abs($ddb) > 0.05 || abs($ddeg) > 0.3} {
        carrier::fail [format "not settled: %g-%g ns differs from %g-%g ns by %s dB and %s deg" \
            [expr {$t_late*1e9}] [expr {$t_ref*1e9}] [expr {$t_ref*1e9}] [expr {$t_end*1e9}] $ddb $ddeg]
    }

    # end of the last cycle outside 0.5 dB or 3 degrees of the settled carrier
    set k [carrier::last_outside $amps $ref 0 [expr {$ncyc - 1}] 0.5 3.0]
    set last_out [expr {$k < 0 ? $t_en : ($k + 1)/$fc}]
    set tw [expr {max(0.0, ($last_out - $t_en)*1e9)}]
    puts [format "t_wake_ns = %.2f" $tw]
    # settled S21 = 2 |v_out| / vs, with vs = 0.1 V peak
    puts [format "settled_gain_db = %.3f" [expr {20*log10(2*[carrier::mag $ref]/0.1)}]]
}

# run as a script, not when sourced by the tests
if {[file normalize $argv0] eq [file normalize [info script]]} { wake::main }
