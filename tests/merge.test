package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. layout merge_fingers.tcl]

proc read_case {name} {
    set f [open [file join $::here cases netlists $name] r]
    set text [read $f]
    close $f
    return $text
}

# the merged lines of a netlist, MOSFETs only, in netlist order
proc merged_mos {text} {
    lassign [merge::text $text] merged
    lmap line [split $merged \n] { if {![regexp {_[np]fet_} $line]} continue; set line }
}

test merge-1 {fingers in both orientations become one device with each net's areas added} -body {
    lindex [merged_mos [read_case fingers.spice]] 0
} -result {X0 a g b vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4 as=10 pd=16 ps=28}

test merge-2 {a larger drain on one turned finger lands on its own net} -body {
    set text [string map {"X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4" "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=9 as=1 ps=4"} [read_case fingers.spice]]
    lindex [merged_mos $text] 0
} -result {X0 a g b vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4 as=12 pd=16 ps=29}

test merge-3 {another length, another width or another net is another device} -body {
    lrange [merged_mos [read_case fingers.spice]] 1 2
} -result {{X4 a g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1 as=1 pd=4 ps=4} {X6 a g b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=1 as=1 pd=4 ps=4}}

test merge-4 {dummies merge, their area split evenly between the ends} -body {
    lindex [merged_mos [read_case fingers.spice]] 3
} -result {X7 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.5 as=1.5 pd=6 ps=6}

test merge-5 {counts: nine fingers into four devices} -body {
    lrange [merge::text [read_case fingers.spice]] 1 2
} -result {9 4}

test merge-6 {resistors and wiring capacitance are copied as they are} -body {
    lassign [merge::text [read_case fingers.spice]] merged
    lmap line [split $merged \n] { if {![regexp {^(X9|Cw)} $line]} continue; set line }
} -result {{X9 a b vss sky130_fd_pr__res_high_po_0p35 l=10} {Cw0 a b 1.5e-15} {Cw1 a vss 2.25e-15}}

test merge-7 {continuation lines are joined} -body {
    set text [string map {" w=4 l=0.15\nX1" "\n+ w=4 l=0.15\nX1"} [read_case fingers.spice]]
    lindex [merged_mos $text] 0
} -result {X0 a g b vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4 as=10 pd=16 ps=28}

test merge-8 {unit suffixes are read} -body {
    set text [string map {"ad=0.5 pd=2 as=0.5 ps=2 w=2 l=0.5\nX5" "ad=0.5 pd=2 as=0.5 ps=2 w=2 l=500m\nX5"} [read_case fingers.spice]]
    lindex [merged_mos $text] 1
} -result {X4 a g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1 as=1 pd=4 ps=4}

test garbled-1 {a device with no width fails with its name} -body {
    merge::text [string map {" w=8 l=0.15" " l=0.15"} [read_case fingers.spice]]
} -returnCodes error -result {X6: no w}

test garbled-2 {a parameter that is not merged fails} -body {
    merge::text [string map {" w=8 l=0.15" " w=8 l=0.15 m=2"} [read_case fingers.spice]]
} -returnCodes error -result {X6: parameter m is not merged}

test garbled-3 {a value that is not a number fails} -body {
    merge::text [string map {" w=8 l=0.15" " w=eight l=0.15"} [read_case fingers.spice]]
} -returnCodes error -result {X6 w: not a number: eight}

test garbled-4 {an unknown unit suffix fails} -body {
    merge::text [string map {" w=8 l=0.15" " w=8q l=0.15"} [read_case fingers.spice]]
} -returnCodes error -result {X6 w: unknown unit suffix in 8q}

test garbled-5 {no subcircuit, or no MOSFET, fails} -body {
    list [catch {merge::text "* nothing\nR1 a b 1k\n"} a] $a \
        [catch {merge::text ".subckt c a b\nR1 a b 1k\n.ends c\n"} b] $b
} -result {1 {no .subckt} 1 {no MOSFET}}

test garbled-6 {a parameter without a value fails} -body {
    merge::text [string map {" w=8 l=0.15" " w= l=0.15"} [read_case fingers.spice]]
} -returnCodes error -result {X6: unreadable parameter w=}

test main-1 {a file that cannot be read fails} -body {
    merge::main [list [file join $here cases netlists nofile.spice] [file join [temporaryDirectory] out.spice]]
} -returnCodes error -match glob -result {cannot read *nofile.spice}

cleanupTests
