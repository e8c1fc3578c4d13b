set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl netlist.tcl]

proc fail {msg} {
    puts stderr "deck: ERROR: $msg"
    exit 1
}

proc getenv {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} { fail "environment variable $name is not set" }
    return $env($name)
}

if {$argc < 1 || $argc > 2} { fail "usage: tclsh benches/deck.tcl DECK ?POST?" }
set template [file normalize [lindex $argv 0]]
set post [expr {$argc == 2 ? [file normalize [lindex $argv 1]] : ""}]
set header [file normalize [getenv SIGNOFF_HEADER]]
set netlist [file normalize [getenv SIGNOFF_NETLIST]]
set dir [file normalize [getenv SIGNOFF_DIR]]
if {[catch {open $template r} f]} { fail "cannot read $template" }
set lines [split [read $f] \n]
close $f
file mkdir $dir

# title, then the run's header and cells; project includes by absolute path
set body {}
foreach line [lrange $lines 1 end] {
    if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
        set line ".include [file join $root $path]"
    }
    lappend body $line
}
set deck [file join $dir [file rootname [file tail $template]].sp]
set f [open $deck w]
puts $f [lindex $lines 0]
puts $f ".include $header"
puts $f ".include $netlist"
if {[catch {netlist::expand_probes $netlist [join $body \n]} text]} { fail $text }
puts -nonewline $f $text
close $f

cd $dir
set log [file join $dir ngspice.log]
if {[catch {exec ngspice -b $deck > $log 2>@1} msg]} {
    fail "ngspice failed: $msg (see $log)"
}
set f [open $log r]
set text [read $f]
close $f
if {[regexp -nocase -line {^.*(error|singular|timestep too small|no such vector).*$} $text line]} {
    fail "ngspice: [string trim $line] (see $log)"
}
foreach line [split $text \n] {
    if {[regexp {^\S+ = \S+\s*$} $line]} { puts $line }
}

# a post reads what the deck wrote in the run folder and prints its own figures
if {$post ne ""} {
    if {[catch {exec [info nameofexecutable] $post 2>@1} out]} { fail "post $post failed: $out" }
    puts $out
}
exit 0
