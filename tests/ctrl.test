package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root benches ctrl.tcl]
source [file join $root benches ctrl_flow.tcl]
set tables [file join $root tests cases tables]

# BENCH FIGURES

test counts-1 {both figures of a run, among other lines} {
    set found [ctrl::counts "ctrl_tb: model phase error ...\nfailures = 3\nchecks = 785\n" rtl]
    list [dict get $found failures] [dict get $found checks]
} {3 785}

test counts-2 {a run that stops before its figures fails} -body {
    ctrl::counts "FAIL at 93.1 ns: pattern\nctrl_tb: stopped at 5000000 ns\n" rtl
} -returnCodes error -match glob -result {rtl: no 'failures = N' line*}

test counts-3 {checks missing} -body {
    ctrl::counts "failures = 0\n" netlist
} -returnCodes error -match glob -result {netlist: no 'checks = N' line*}

test counts-4 {a figure printed twice} -body {
    ctrl::counts "failures = 0\nchecks = 10\nfailures = 0\n" rtl
} -returnCodes error -result {rtl: failures printed twice}

test counts-5 {garbled counts} -body {
    set out {}
    foreach value {-1 3x 03 0x1 {} 1.0} {
        lappend out [catch {ctrl::counts "failures = $value\nchecks = 5\n" rtl}]
    }
    set out
} -result {1 1 1 1 1 1}

test counts-6 {a run with no check fails} -body {
    ctrl::counts "failures = 0\nchecks = 0\n" rtl
} -returnCodes error -result {rtl: no check ran}

# TABLE FOR THE BENCH

test hex-1 {table words are drv above vm} -setup {
    set hex [makeFile {} ctrl_table.hex]
} -body {
    ctrl::write_hex [file join $tables good.txt] $hex
    set f [open $hex]
    set words [split [string trim [read $f]] \n]
    close $f
    # good.txt: state i has vm (37 i + 31) mod 128, drv i mod 8
    list [llength $words] [lindex $words 0] [lindex $words 1] [lindex $words 63]
} -cleanup {
    removeFile ctrl_table.hex
} -result {64 01f 0c4 3ba}

test hex-2 {a garbled table fails} -setup {
    set hex [makeFile {} ctrl_table.hex]
} -body {
    set out {}
    foreach name {short octal_vm vm_range no_header} {
        lappend out [catch {ctrl::write_hex [file join $tables $name.txt] $hex}]
    }
    set out
} -cleanup {
    removeFile ctrl_table.hex
} -result {1 1 1 1}

test hex-3 {a missing table fails} -body {
    ctrl::write_hex [file join $tables no_such_table.txt] [file join [temporaryDirectory] x.hex]
} -returnCodes error -match glob -result {couldn't open*}

# SLACKS

test slacks-1 {worst setup and hold over the corners} {
    flow::slacks "slack setup slow = 10.2691\nslack hold slow = 0.6477\nslack setup fast = 14.1322\nslack hold fast = 0.1943\n" {slow fast}
} {10.2691 0.1943}

test slacks-2 {worst taken whichever corner holds it, in either order} {
    list \
        [flow::slacks "slack setup fast = 2.5\nslack hold fast = 0.9\nslack setup slow = 3.5\nslack hold slow = 0.3\n" {slow fast}] \
        [flow::slacks "slack setup slow = 3.5\nslack hold slow = 0.3\nslack setup fast = 2.5\nslack hold fast = 0.9\n" {slow fast}]
} {{2.5 0.3} {2.5 0.3}}

test slacks-3 {a negative slack is kept with its sign} {
    flow::slacks "slack setup slow = -0.125\nslack hold slow = 1e-3\nslack setup fast = 4\nslack hold fast = -2.5E-2\n" {slow fast}
} {-0.125 -2.5E-2}

test slacks-4 {a corner missing} -body {
    flow::slacks "slack setup slow = 1\nslack hold slow = 1\nslack setup fast = 1\n" {slow fast}
} -returnCodes error -result {no hold slack at corner fast}

test slacks-5 {an unconstrained design has infinite slack} -body {
    set out {}
    foreach value {1e+30 INF inf nan NaN {} 0x10 abc} {
        lappend out [catch {flow::slacks "slack setup slow = $value\nslack hold slow = 1\nslack setup fast = 1\nslack hold fast = 1\n" {slow fast}}]
    }
    set out
} -result {1 1 1 1 1 1 1 1}

test slacks-6 {a slack printed twice or for another corner} -body {
    list \
        [catch {flow::slacks "slack setup slow = 1\nslack setup slow = 2\nslack hold slow = 1\nslack setup fast = 1\nslack hold fast = 1\n" {slow fast}}] \
        [catch {flow::slacks "slack setup typical = 1\nslack setup slow = 1\nslack hold slow = 1\nslack setup fast = 1\nslack hold fast = 1\n" {slow fast}}]
} -result {1 1}

test slacks-7 {no output at all} -body {
    flow::slacks "" {slow fast}
} -returnCodes error -result {no setup slack at corner slow}

# COUNTS OF THE STA RUN

set names {antenna max_slew max_capacitance}

test stacounts-1 {every count, among other lines} {
    set found [flow::counts "\[INFO ANT-0002\] Found 2 net violations.\ncount antenna = 2\ncount max_slew = 0\ncount max_capacitance = 11\n" $names]
    lmap name $names { dict get $found $name }
} {2 0 11}

test stacounts-2 {a count missing} -body {
    flow::counts "count antenna = 0\ncount max_slew = 0\n" $names
} -returnCodes error -result {no max_capacitance count}

test stacounts-3 {garbled, repeated or unknown counts} -body {
    set out {}
    foreach text {
        "count antenna = -1\ncount max_slew = 0\ncount max_capacitance = 0\n"
        "count antenna = 01\ncount max_slew = 0\ncount max_capacitance = 0\n"
        "count antenna = x\ncount max_slew = 0\ncount max_capacitance = 0\n"
        "count antenna = 0\ncount antenna = 0\ncount max_slew = 0\ncount max_capacitance = 0\n"
        "count shorts = 0\ncount antenna = 0\ncount max_slew = 0\ncount max_capacitance = 0\n"
    } {
        lappend out [catch {flow::counts $text $names}]
    }
    set out
} -result {1 1 1 1 1}

# ROUTER DRC REPORT

# the first three records of the router's report after one iteration on this design
set router_report {violation type: Metal Spacing
	srcs: net:net209 net:entries\[300\]
	bbox = (126.6000, 197.1900) - (126.8600, 197.3000) on Layer met1
violation type: Metal Spacing
	srcs: net:net9
	bbox = (202.0250, 90.4000) - (202.3150, 90.4950) on Layer met1
violation type: Short
	srcs: net:_0989_ net:_1123_
	bbox = (182.4600, 191.8150) - (182.4750, 192.0000) on Layer met1
}

test router-1 {three violations} {
    flow::router_drc $router_report
} 3

test router-2 {an empty report is a clean route} {
    list [flow::router_drc ""] [flow::router_drc "\n"]
} {0 0}

test router-3 {a record cut short} -body {
    flow::router_drc [join [lrange [split $router_report \n] 0 7] \n]
} -returnCodes error -result {router DRC report ends inside a violation}

test router-4 {an unknown line} -body {
    flow::router_drc "$router_report\nTotal violations: 3\n"
} -returnCodes error -match glob -result {router DRC report line 11: unexpected*}

test router-5 {a bbox without its layer} -body {
    flow::router_drc [string map {" on Layer met1" ""} $router_report]
} -returnCodes error -match glob -result {router DRC report line 3: unexpected*}

test router-6 {a missing report fails} -body {
    flow::read_file [file join [temporaryDirectory] no_such_report.rpt]
} -returnCodes error -match glob -result {missing *no_such_report.rpt}

# KLAYOUT REPORT DATABASE

# the kit's deck on a met1 strip 0.10 um wide and two strips 0.10 um apart
set lyrdb_two {<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>bad</top-cell>
 <categories>
  <category>
   <name>m1.1</name>
   <description>m1.1 : min. m1 width : 0.14um</description>
  </category>
 </categories>
 <items>
  <item>
   <tags/>
   <category>'m1.1'</category>
   <cell>bad</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (0,0;0,2)|(0.1,2;0.1,0)</value>
   </values>
  </item>
  <item>
   <tags/>
   <category>'m1.2'</category>
   <cell>bad</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (2.1,0;2.1,2)/(2,2;2,0)</value>
   </values>
  </item>
 </items>
</report-database>
}

test lyrdb-1 {two markers} {
    flow::lyrdb_count $lyrdb_two
} 2

test lyrdb-2 {no marker: an empty item list, open or closed} {
    list \
        [flow::lyrdb_count "<report-database>\n <items>\n </items>\n</report-database>\n"] \
        [flow::lyrdb_count "<report-database>\n <items/>\n</report-database>\n"]
} {0 0}

test lyrdb-3 {a report cut before its items} -body {
    flow::lyrdb_count [string range $lyrdb_two 0 [string first <items> $lyrdb_two]-1]
} -returnCodes error -result {report database has no item list}

test lyrdb-4 {not a report database} -body {
    flow::lyrdb_count "violation type: Short\n"
} -returnCodes error -result {not a KLayout report database}

cleanupTests
