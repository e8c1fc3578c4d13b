package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl netlist.tcl]
set core [file join $here cases netlists core.spice]
set nfet sky130_fd_pr__nfet_01v8

test elements-1 {one subcircuit's X and M lines, continuation joined, parameters dropped} -body {
    lmap e [netlist::elements $core vm_core] { list [dict get $e name] [dict get $e nodes] [dict get $e model] }
} -result {{x7 {tip vm6b si vss} sky130_fd_pr__nfet_01v8} {x9 {si vm6b tip vss} sky130_fd_pr__nfet_01v8} {x11 {tin vm6 si vss} sky130_fd_pr__nfet_01v8} {x12 {tip vm6b si vss} sky130_fd_pr__pfet_01v8} {m3 {tip vm6b si vss} nshort} {xr1 {tip si vss} sky130_fd_pr__res_high_po}}

test between-1 {fingers in both orientations, with the drain's side as the sign} -body {
    netlist::mos_between [netlist::elements $core vm_core] $nfet vm6b tip si
} -result {{x7 1} {x9 -1}}

test between-2 {the same pair of nets asked the other way round flips the signs} -body {
    netlist::mos_between [netlist::elements $core vm_core] $nfet vm6b si tip
} -result {{x7 -1} {x9 1}}

test between-3 {another gate, another model or another subcircuit finds nothing of these} -body {
    set e [netlist::elements $core vm_core]
    list [netlist::mos_between $e $nfet vm6 tip si] [netlist::mos_between $e sky130_fd_pr__pfet_01v8 vm6b si tip] \
        [netlist::mos_between $e $nfet vm6b tip vss]
} -result {{} {{x12 -1}} {}}

test between-4 {any gate: the channel's nets alone, both orientations} -body {
    netlist::mos_between [netlist::elements $core vm_core] $nfet * tip si
} -result {{x7 1} {x9 -1}}

test between-5 {any gate finds the other gate's device as well, and no other channel} -body {
    set e [netlist::elements $core vm_core]
    list [netlist::mos_between $e $nfet * si tin] [netlist::mos_between $e $nfet * tin tip]
} -result {{{x11 -1}} {}}

test between-6 {any other end: every device with a channel terminal on the net} -body {
    netlist::mos_between [netlist::elements $core vm_core] $nfet * si *
} -result {{x7 -1} {x9 1} {x11 -1}}

test required-1 {a required lookup that finds nothing names what it sought} -body {
    netlist::mos_required [netlist::elements $core vm_core] $nfet vm5b tqp sq
} -returnCodes error -result {no sky130_fd_pr__nfet_01v8 gated by vm5b between tqp and sq}

test probe-1 {kit subcircuit and plain MOSFET probes} -body {
    join [list [netlist::probe xchan.xvm x7 $nfet id] [netlist::probe xchan.xvm m3 nshort vds]]
} -result {@m.xchan.xvm.x7.msky130_fd_pr__nfet_01v8[id] @m.xchan.xvm.m3[vds]}

test missing-1 {a missing subcircuit fails} -body {
    netlist::elements $core absent_core
} -returnCodes error -result "no subcircuit absent_core in $core"

test missing-2 {a missing file fails} -body {
    netlist::elements [file join $here cases netlists absent.spice] vm_core
} -returnCodes error -match glob -result {cannot read netlist *absent.spice}

test required-2 {an any-gate lookup that finds nothing says so} -body {
    netlist::mos_required [netlist::elements $core vm_core] $nfet * tqp sq
} -returnCodes error -result {no sky130_fd_pr__nfet_01v8 between tqp and sq}

test expand-1 {a deck's look-ups become sums of |id| and save lists, the rest kept as it is} -body {
    netlist::expand_probes $core "let i = %id(xchan.xvm vm_core nfet * tip si)*2\nsave %save(xchan.xvm vm_core pfet vm6b si tip) v(a)"
} -result "let i = (abs(@m.xchan.xvm.x7.msky130_fd_pr__nfet_01v8\[id\]) + abs(@m.xchan.xvm.x9.msky130_fd_pr__nfet_01v8\[id\]))*2\nsave @m.xchan.xvm.x12.msky130_fd_pr__pfet_01v8\[id\] v(a)"

test expand-2 {a look-up that finds nothing fails, naming the subcircuit} -body {
    netlist::expand_probes $core "let i = %id(xchan.xvm vm_core nfet * tqp sq)"
} -returnCodes error -result "no sky130_fd_pr__nfet_01v8 between tqp and sq in vm_core of $core"

test expand-3 {a garbled look-up fails: a field short, or a kind that is no MOSFET} -body {
    list [catch {netlist::expand_probes $core "%id(xchan.xvm vm_core nfet tip si)"} a] $a \
        [catch {netlist::expand_probes $core "%save(xchan.xvm vm_core res * tip si)"} b] $b
} -result {1 {look-up "xchan.xvm vm_core nfet tip si" needs PATH SUBCKT KIND GATE A B} 1 {look-up "xchan.xvm vm_core res * tip si": res is not nfet or pfet}}

test expand-4 {a look-up in a subcircuit that is not there fails} -body {
    netlist::expand_probes $core "%id(xchan.xbias bias pfet * vdd *)"
} -returnCodes error -result "no subcircuit bias in $core"

cleanupTests
