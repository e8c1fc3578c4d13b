set dir [file dirname [file normalize [info script]]]
set total 0
set passed 0
set skipped 0
set failed 0
set broken {}
set files [lsort [glob -nocomplain -directory $dir *.test]]
foreach f $files {
    catch {exec [info nameofexecutable] $f 2>@1} out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s x]} {
        incr total $t
        incr passed $p
        incr skipped $s
        incr failed $x
        if {$x > 0} { puts $out }
    } else {
        puts $out
        lappend broken [file tail $f]
    }
}
set line "tests: $total run, $passed passed, $skipped skipped, $failed failed in [llength $files] files"
if {[llength $broken]} { append line "; did not finish: [join $broken {, }]" }
puts $line
exit [expr {($failed > 0 || [llength $broken] > 0 || [llength $files] == 0) ? 1 : 0}]
