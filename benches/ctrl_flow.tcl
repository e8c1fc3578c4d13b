set root [file normalize [file join [file dirname [info script]] ..]]

namespace eval flow {
    variable root $::root
    variable results build/flow/results/sky130hd/phaser_ctrl/base
    variable reports build/flow/reports/sky130hd/phaser_ctrl/base
    variable sdc flow/constraint.sdc
    variable corners {slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib}
    variable derate 0.05
}

proc flow::fail {msg} {
    puts stderr "ctrl_flow: ERROR: $msg"
    exit 1
}

proc flow::path {name} {
    variable root
    return [file join $root $name]
}

proc flow::read_file {name} {
    if {![file exists $name]} { error "missing $name" }
    set f [open $name r]
    set text [read $f]
    close $f
    return $text
}

proc flow::finite {s} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s]} { return 0 }
    return [expr {abs($s) < 1e6}]
}

# SLACKS
# The STA run prints `slack setup|hold CORNER = NS` for every corner. Returns the worst
# setup and the worst hold slack; a missing, repeated or non-finite line is an error
# (an unconstrained design gives an infinite slack).
proc flow::slacks {text corners} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^slack (setup|hold) (\S+) = (.*)$} $line -> check corner value]} continue
        if {$corner ni $corners} { error "slack for an unknown corner: '$line'" }
        if {[dict exists $found $check,$corner]} { error "slack printed twice: '$line'" }
        if {![finite $value]} { error "slack is not a finite number: '$line'" }
        dict set found $check,$corner $value
    }
    set worst [dict create]
    foreach check {setup hold} {
        foreach corner $corners {
            if {![dict exists $found $check,$corner]} { error "no $check slack at corner $corner" }
            set value [dict get $found $check,$corner]
            if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                dict set worst $check $value
            }
        }
    }
    return [list [dict get $worst setup] [dict get $worst hold]]
}

# The STA run also prints `count NAME = N` for each of names. Returns a dict NAME -> N;
# a missing, repeated or garbled count is an error.
proc flow::counts {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^count (\S+) = (.*)$} $line -> name value]} continue
        if {$name ni $names} { error "count of something unknown: '$line'" }
        if {[dict exists $found $name]} { error "count printed twice: '$line'" }
        if {![regexp {^(0|[1-9][0-9]*)$} $value]} { error "count is not a plain decimal: '$line'" }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "no $name count" }
    }
    return $found
}

# ROUTER DRC
# The detailed router's final report repeats three lines for each violation:
# `violation type: T`, `srcs: ...`, `bbox = (x, y) - (x, y) on Layer L`. An empty
# report is a clean route; any other line, or a record cut short, is an error.
proc flow::router_drc {text} {
    set count 0
    set field 0
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        switch $field {
            0 { set ok [regexp {^\s*violation type: \S} $line] }
            1 { set ok [regexp {^\s*srcs:} $line] }
            2 { set ok [regexp {^\s*bbox = \(\s*[^,()]+,\s*[^,()]+\) - \(\s*[^,()]+,\s*[^,()]+\) on Layer \S+} $line] }
        }
        if {!$ok} { error "router DRC report line $n: unexpected '$line'" }
        set field [expr {($field + 1) % 3}]
        if {$field == 0} { incr count }
    }
    if {$field != 0} { error "router DRC report ends inside a violation" }
    return $count
}

# KLAYOUT DRC
# Markers of a KLayout report database: the <item> elements of its <items> list.
proc flow::lyrdb_count {text} {
    if {![regexp {<report-database>} $text]} { error "not a KLayout report database" }
    if {[regexp {<items\s*/>} $text]} { return 0 }
    if {![regexp {<items>(.*)</items>} $text -> items]} { error "report database has no item list" }
    return [regexp -all {<item>} $items]
}

proc flow::sta_script {dir libs} {
    variable results
    variable sdc
    variable corners
    variable derate
    set script [file join $dir sta.tcl]
    set f [open $script w]
    puts $f "define_corners [dict keys $corners]"
    foreach {corner lib} $corners {
        puts $f "read_liberty -corner $corner [file join $libs $lib]"
    }
    puts $f "read_db [path $results/6_final.odb]
read_sdc [path $sdc]
read_spef [path $results/6_final.spef]
set_propagated_clock \[all_clocks\]
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]
foreach corner {[dict keys $corners]} {
    puts \"slack setup \$corner = \[sta::worst_slack -max -corner \$corner\]\"
    puts \"slack hold \$corner = \[sta::worst_slack -min -corner \$corner\]\"
}
puts \"count antenna = \[check_antennas\]\"
puts \"count max_slew = \[sta::max_slew_violation_count\]\"
puts \"count max_capacitance = \[sta::max_capacitance_violation_count\]\"
report_checks -path_delay max -format full_clock
report_checks -path_delay min -format full_clock"
    close $f
    return $script
}

proc flow::main {} {
    variable results
    variable reports
    variable corners
    set checks {antenna max_slew max_capacitance}
    global env

    set dir [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" ?
        $env(SIGNOFF_DIR) : [path build/ctrl_flow]}]
    file mkdir $dir
    foreach v {PDK_ROOT PYTHON_EXE} {
        if {![info exists env($v)] || $env($v) eq ""} { fail "$v is not set" }
    }
    set kit [file join $env(PDK_ROOT) sky130A]
    foreach f {6_final.odb 6_final.spef 6_final.gds} {
        if {![file exists [path $results/$f]]} { fail "missing [path $results/$f]; run make flow" }
    }

    # timing at both corners, derated
    set script [sta_script $dir [file join $kit libs.ref sky130_fd_sc_hd lib]]
    if {[catch {exec openroad -no_init -no_splash -exit $script 2>@1} out]} {
        fail "STA run failed:\n$out"
    }
    set f [open [file join $dir sta.log] w]
    puts $f $out
    close $f
    if {[catch {slacks $out [dict keys $corners]} worst]} { fail $worst }
    if {[catch {counts $out $checks} found]} { fail $found }

    # the router's own count, then the kit's deck on the GDS with pins on drawing
    if {[catch {router_drc [read_file [path $reports/5_route_drc.rpt]]} router]} { fail $router }
    set gds [file join $dir phaser_ctrl.gds]
    if {[catch {exec $env(PYTHON_EXE) [path flow/pins.py] [path $results/6_final.gds] $gds 2>@1} out]} {
        fail "pin copy failed:\n$out"
    }
    set report [file join $dir drc.lyrdb]
    file delete $report
    set deck [file join $kit libs.tech klayout drc sky130A_mr.drc]
    if {[catch {exec klayout -b -r $deck -rd input=$gds -rd top_cell=phaser_ctrl \
            -rd report=$report -rd feol=true -rd beol=true -rd offgrid=true -rd thr=1 \
            >& [file join $dir drc.log]} out]} {
        fail "KLayout DRC failed: $out (see [file join $dir drc.log])"
    }
    if {[catch {lyrdb_count [read_file $report]} markers]} { fail $markers }

    puts [format "setup_slack_ns = %.4f" [lindex $worst 0]]
    puts [format "hold_slack_ns = %.4f" [lindex $worst 1]]
    set antennas [dict get $found antenna]
    set electrical [expr {[dict get $found max_slew] + [dict get $found max_capacitance]}]
    puts "router_drc_errors = $router"
    puts "klayout_drc_errors = $markers"
    puts "antenna_violations = $antennas"
    puts "drc_errors = [expr {$router + $markers + $antennas}]"
    puts "slew_cap_violations = $electrical"
}

# run as a script, not when sourced by the tests
if {[file normalize $argv0] eq [file normalize [info script]]} { flow::main }
