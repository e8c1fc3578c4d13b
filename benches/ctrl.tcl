set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl trim.tcl]
source [file join $root tcl model.tcl]

namespace eval ctrl {
    variable root $::root

    # the model, its parameters and its trimmed table
    variable model_files {model/phaser_model.sv}
    variable model_params model/params_tt.txt
    variable model_table model/table_tt.txt
    # phase of state i against state 0 + i 5.625 deg, per state
    variable phase_tol_deg 2.8125

    variable rtl_files {rtl/phaser_ctrl.sv}
    variable bench_files {rtl/phaser_ctrl_tb.sv}
    variable netlist build/flow/results/sky130hd/phaser_ctrl/base/6_final.v
    variable seed 1
}

proc ctrl::fail {msg} {
    puts stderr "ctrl: ERROR: $msg"
    exit 1
}

proc ctrl::path {name} {
    variable root
    return [file join $root $name]
}

# The figures of one run: exactly one `failures = N` and one `checks = N`, N a plain
# decimal, at least one check. Anything else is an error naming the run.
proc ctrl::counts {text name} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(failures|checks) = (.*)$} $line -> key value]} continue
        if {[dict exists $found $key]} { error "$name: $key printed twice" }
        if {![trim::is_decimal $value]} { error "$name: $key is not a count: '$line'" }
        dict set found $key $value
    }
    foreach key {failures checks} {
        if {![dict exists $found $key]} { error "$name: no '$key = N' line; the run did not finish" }
    }
    if {[dict get $found checks] == 0} { error "$name: no check ran" }
    return $found
}

# The model's trimmed table as 64 hex words {drv, vm} for $readmemh; the strict table
# reader refuses a garbled table.
proc ctrl::write_hex {table_path hex_path} {
    set table [dict get [model::read_generated_table $table_path] table]
    set f [open $hex_path w]
    for {set i 0} {$i < 64} {incr i} {
        lassign [dict get $table $i] vm drv
        puts $f [format %03x [expr {($drv << 7) | $vm}]]
    }
    close $f
}

proc ctrl::run {name sources defines dir hex} {
    variable model_params
    variable phase_tol_deg
    variable seed
    set image [file join $dir $name.vvp]
    set flags {}
    foreach d $defines { lappend flags -D$d }
    if {[catch {exec iverilog -g2012 {*}$flags -o $image {*}$sources 2>@1} out]} {
        fail "$name: compile failed:\n$out"
    }
    set status [catch {exec vvp -n $image +table=$hex +model_params=[path $model_params] \
        +phase_tol_deg=$phase_tol_deg +seed=$seed 2>@1} out]
    set f [open [file join $dir $name.log] w]
    puts $f $out
    close $f
    if {$status} { fail "$name: simulation failed:\n$out" }
    if {[catch {counts $out $name} found]} { fail "$found\n$out" }
    foreach line [split $out \n] {
        if {[string match FAIL* $line]} { puts stderr "$name: $line" }
    }
    return $found
}

proc ctrl::main {} {
    variable model_files
    variable model_table
    variable model_params
    variable rtl_files
    variable bench_files
    variable netlist
    global env

    set dir [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" ?
        $env(SIGNOFF_DIR) : [path build/ctrl]}]
    file mkdir $dir
    if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]

    set models {}
    foreach f $model_files { lappend models [path $f] }
    set bench {}
    foreach f $bench_files { lappend bench [path $f] }
    set rtl {}
    foreach f $rtl_files { lappend rtl [path $f] }
    set gates [list [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] \
        [path $netlist]]
    foreach f [concat $models $bench $rtl $gates [path $model_params] [path $model_table]] {
        if {![file exists $f]} { fail "missing $f" }
    }

    set hex [file join $dir table.hex]
    if {[catch {write_hex [path $model_table] $hex} msg]} { fail $msg }

    set failures 0
    set checks 0
    # gate level: the kit's functional cell models, one time unit a register
    foreach {name sources defines} [list \
        rtl [concat $rtl $bench $models] {} \
        netlist [concat $gates $bench $models] {FUNCTIONAL UNIT_DELAY=#1}] {
        set found [run $name $sources $defines $dir $hex]
        puts "${name}_failures = [dict get $found failures]"
        puts "${name}_checks = [dict get $found checks]"
        incr failures [dict get $found failures]
        incr checks [dict get $found checks]
    }
    puts "failures = $failures"
    puts "checks = $checks"
}

# run as a script, not when sourced by the tests
if {[file normalize $argv0] eq [file normalize [info script]]} { ctrl::main }
