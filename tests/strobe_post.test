package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
set post [file join $root benches strobe_post.tcl]
source $post
source [file join $root tests cases strobe make_cases.tcl]
set fc 2.44e9

# SOURCE EDGES
set ramp {{0.0 0.0} {1.0 0.0} {2.0 0.4} {3.0 1.2} {4.0 1.6} {5.0 1.6} {6.0 1.6} {7.0 0.0} {8.0 0.0}}
test edges-1 {a rising and a falling edge: half-swing crossing, direction, where the source leaves its level} {
    carrier::edges [lmap r $ramp { list [lindex $r 0] 0.0 [lindex $r 1] }] 2
} {{2.5 1 1.0} {6.5 -1 6.0}}

test edges-2 {a source that never moves has no edge} {
    carrier::edges {{0.0 1.8} {1.0 1.8} {2.0 1.8}} 1
} {}

test edges-3 {a sample exactly at half swing is one crossing, not two} {
    carrier::edges {{0.0 0.0} {1.0 0.9} {2.0 1.8} {3.0 1.8}} 1
} {{1.0 1 0.0}}

test outside-1 {last cycle outside 0.5 dB or 3 deg: magnitude and phase each count, -1 when none} {
    set ref {1.0 0.0}
    set amps [list {0.9 0.0} {1.0 0.06} {0.95 0.0} {1.0 0.0}]
    list [carrier::last_outside $amps $ref 0 3 0.5 3.0] [carrier::last_outside $amps $ref 0 0 0.5 3.0] \
        [carrier::last_outside $amps $ref 2 3 0.5 3.0]
} {1 0 -1}

# THE WHOLE POST, in its own tclsh on a generated strobe.dat
proc run_case {name case {edit {}}} {
    set dir [file join [temporaryDirectory] strobe_$name]
    file delete -force $dir
    if {$case ne "none"} { strobe_case::write $dir $case $edit } else { file mkdir $dir }
    set ::env(SIGNOFF_DIR) $dir
    set out [exec [info nameofexecutable] $::post]
    unset ::env(SIGNOFF_DIR)
    file delete -force $dir
    return $out
}
proc figures {out} {
    set d {}
    foreach {- name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $out] { lappend d $name $value }
    return $d
}
proc with {case args} {
    foreach {key value} $args { dict set case {*}$key $value }
    return $case
}

test known-1 {known answer: least current against the settled value after each change; settling in whole cycles from the edge} {
    figures [run_case k1 [strobe_case::known]]
} {dac_frac_sign_down 0.0500 settle_ns_sign_down 2.049 dac_frac_sign_up 0.9800 settle_ns_sign_up 1.230 dac_frac_a16_15 0.3600 settle_ns_a16_15 0.820 dac_frac_a15_16 0.5200 settle_ns_a15_16 1.639 dac_min_frac 0.0500 settle_ns 2.049}

test known-2 {the worst of each last in time: the same picks} {
    figures [run_case k2 [with [strobe_case::known] \
        disturb {sign_down {2 0.5 0.0} sign_up {3 1.0 10.0} a16_15 {4 0.9 0.0} a15_16 {6 1.0 -5.0}} \
        dips {sign_down 0.52 sign_up 0.98 a16_15 0.36 a15_16 0.05}]]
} {dac_frac_sign_down 0.5200 settle_ns_sign_down 0.820 dac_frac_sign_up 0.9800 settle_ns_sign_up 1.230 dac_frac_a16_15 0.3600 settle_ns_a16_15 1.639 dac_frac_a15_16 0.0500 settle_ns_a15_16 2.459 dac_min_frac 0.0500 settle_ns 2.459}

test order-1 {changes in another order: each figure follows its own edge, named by source and direction} {
    figures [run_case o1 [with [strobe_case::known] \
        edges {a16_15 25 a15_16 55 sign_down 85 sign_up 115} \
        states {a16_15 {0.15 -2.2} a15_16 {0.15 0.0} sign_down {0.15 180.0} sign_up {0.15 0.0}}]]
} {dac_frac_a16_15 0.3600 settle_ns_a16_15 0.820 dac_frac_a15_16 0.5200 settle_ns_a15_16 1.639 dac_frac_sign_down 0.0500 settle_ns_sign_down 2.049 dac_frac_sign_up 0.9800 settle_ns_sign_up 1.230 dac_min_frac 0.0500 settle_ns 2.049}

# amplitude approaching its new state as 1 - exp(-t/tau) from the sign edge: the cycle
# means are 1 - (tau/T)(1 - exp(-T/tau)) exp(-kT/tau), T one cycle, within 0.5 dB from
# cycle 3 (tau 0.4 ns) or cycle 6 (tau 0.8 ns)
proc approach {tau t mag deg} {
    set te [expr {25/$::fc}]
    if {$t >= $te && $t < $te + 10e-9} { set mag [expr {$mag*(1.0 - exp(-($t - $te)/$tau))}] }
    list $mag $deg
}
set plain [with [strobe_case::known] disturb {}]
test settle-1 {exponential approach, tau 0.4 ns: 3 cycles} {
    dict get [figures [run_case s1 [with $plain carrier {approach 0.4e-9}]]] settle_ns_sign_down
} 1.230

test settle-2 {twice the time constant: 6 cycles} {
    dict get [figures [run_case s2 [with $plain carrier {approach 0.8e-9}]]] settle_ns_sign_down
} 2.459

# after the sign_up edge's 3 cycles at +10 deg, cycles 3..7 are off by db and deg
proc tail {db deg t mag ph} {
    set c [expr {int(floor($t*$::fc)) - 55}]
    if {$c >= 3 && $c < 8} { set mag [expr {$mag*pow(10, $db/20.0)}]; set ph [expr {$ph + $deg}] }
    list $mag $ph
}
test window-1 {0.4 dB and 2.5 deg off is inside the window: the earlier cycles count} {
    set f [figures [run_case w1 [with [strobe_case::known] carrier {tail -0.4 2.5}]]]
    list [dict get $f settle_ns_sign_up] [dict get $f settle_ns]
} {1.230 2.049}

test window-2 {0.6 dB off is outside: the last of those cycles ends 8 cycles after the edge} {
    set f [figures [run_case w2 [with [strobe_case::known] carrier {tail -0.6 0.0}]]]
    list [dict get $f settle_ns_sign_up] [dict get $f settle_ns]
} {3.279 3.279}

test window-3 {3.5 deg off is outside} {
    dict get [figures [run_case w3 [with [strobe_case::known] carrier {tail 0.0 3.5}]]] settle_ns_sign_up
} 3.279

# a deeper dip where the a15_16 source has started to move but before its 50 % point
proc early_dip {t amps} {
    set te [expr {115/$::fc}]
    expr {$t > $te - 30e-12 && $t < $te - 5e-12 ? 0.0 : $amps}
}
test dip-1 {current before a code edge counts for neither change} {
    figures [run_case d1 [with [strobe_case::known] current early_dip]]
} [figures [run_case d1ref [strobe_case::known]]]

# CHANGES THAT GIVE NO FIGURE
proc drift {from rate t mag deg} {
    if {$t > $from/$::fc} { set mag [expr {$mag*(1.0 + $rate*($t - $from/$::fc)/1e-9)}] }
    list $mag $deg
}
proc drift_a {t mag deg} { if {$t < 115/$::fc} { drift 88 0.02 $t $mag $deg } else { list $mag $deg } }
test unsettled-1 {carrier still moving before the next change: that settling and the worst are missing, the rest printed} {
    set out [run_case u1 [with [strobe_case::known] carrier drift_a]]
    list [dict keys [figures $out]] [string match "*no figure: settle_ns_a16_15: not settled*" $out]
} {{dac_frac_sign_down settle_ns_sign_down dac_frac_sign_up settle_ns_sign_up dac_frac_a16_15 dac_frac_a15_16 settle_ns_a15_16 dac_min_frac} 1}

proc current_drift {t amps} {
    if {$t > 58/$::fc && $t < 85/$::fc} { return [expr {$amps*(1.0 + 0.01*($t - 58/$::fc)/1e-9)}] }
    return $amps
}
test unsettled-2 {DAC current still moving: that fraction and the least are missing} {
    set out [run_case u2 [with [strobe_case::known] current current_drift]]
    list [dict keys [figures $out]] [string match "*no figure: dac_frac_sign_up:*" $out]
} {{dac_frac_sign_down settle_ns_sign_down settle_ns_sign_up dac_frac_a16_15 settle_ns_a16_15 dac_frac_a15_16 settle_ns_a15_16 settle_ns} 1}

test unmoved-1 {a change that leaves the carrier where it was was not applied: none of its figures, no worst} {
    set out [run_case m1 [with [strobe_case::known] {states a15_16} {0.15 -2.2} {disturb a15_16} {0 1.0 0.0}]]
    list [dict keys [figures $out]] [string match "*no figure: a15_16: the carrier moved only*" $out]
} {{dac_frac_sign_down settle_ns_sign_down dac_frac_sign_up settle_ns_sign_up dac_frac_a16_15 settle_ns_a16_15} 1}

proc start_up {t mag deg} { list [expr {$mag*(1.0 - exp(-$t/3e-9))}] $deg }
test start-1 {not settled from the operating point before the first change: no figure} {
    set out [run_case st1 [with [strobe_case::known] carrier start_up]]
    list [figures $out] [string match "no figure: not settled before the first change*" $out]
} {{} 1}

# GARBLED OR MISSING INPUT: no figure at all
proc replace_row {n text rows} { lreplace $rows $n $n $text }
proc set_field {n col value rows} { lset rows $n [lreplace [lindex $rows $n] $col $col $value] }
proc keep {n rows} { lrange $rows 0 [expr {$n - 1}] }
proc glitch {rows} {
    for {set n 300} {$n < 310} {incr n} { set rows [set_field $n 7 0.0 $rows] }
    return $rows
}
foreach {name edit says} {
    short   {replace_row 1000 " 1.0245901639e-08 1.0 1.0245901639e-08 2.0e-03 1.0245901639e-08 1.8 1.0245901639e-08"} "*expected 8 fields*"
    nan     {set_field 1000 1 nan} "*not a number: nan*"
    text    {set_field 1000 3 abc} "*not a number: abc*"
    hex     {set_field 1000 3 0x1f} "*not a number: 0x1f*"
    offgrid {set_field 1000 0 1.0250000000e-08} "*row 1000*off the*grid*"
    cut     {keep 4900} "*too short for two settled windows*"
    empty   {keep 0} "*holds 0 rows*"
    glitch  glitch "*vm4: expected one falling and one rising edge, found 4*"
} {
    test garbled-$name "garbled input ($name): no figure" {
        set out [run_case g_$name [strobe_case::known] $edit]
        list [figures $out] [string match "no figure: $says" $out]
    } {{} 1}
}

test garbled-missing {no strobe.dat: no figure} {
    set out [run_case g_missing none]
    list [figures $out] [string match "no figure: missing*strobe.dat" $out]
} {{} 1}

test garbled-sign {sign bits that never move: no figure} {
    set out [run_case g_sign [with [strobe_case::known] edges {a16_15 85 a15_16 115}]]
    list [figures $out] [string match "no figure: sign bits: expected one falling and one rising edge, found 0*" $out]
} {{} 1}

cleanupTests
