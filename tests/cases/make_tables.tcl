# Writes the table cases of tests/trim.test into tests/cases/tables/ when run as
# `tclsh tests/cases/make_tables.tcl`; the test sources it to check that they are current.

namespace eval cases {}

proc cases::good_table {} {
    set t [dict create]
    for {set i 0} {$i < 64} {incr i} { dict set t $i [list [expr {(37 * $i + 31) % 128}] [expr {$i % 8}]] }
    return $t
}

# the good table's text with line n (1 = header) replaced by new, or deleted
proc cases::garble {n new} {
    set lines [split [trim::table_text [good_table] tt 7] \n]
    if {$new eq "DELETE"} {
        set lines [lreplace $lines [expr {$n - 1}] [expr {$n - 1}]]
    } else {
        lset lines [expr {$n - 1}] $new
    }
    return [join $lines \n]
}

proc cases::tables {} {
    set out [dict create good [trim::table_text [good_table] tt 7]]
    foreach {name n line} {
        short          65 DELETE
        duplicate_state 12 "9 4 2"
        state_range    12 "64 4 2"
        vm_range       30 "28 128 2"
        drv_range      30 "28 100 8"
        octal_vm        2 "0 031 0"
        hex_vm          2 "0 0x1f 0"
        text_vm        40 "38 abc 1"
        nan_drv        40 "38 1 NaN"
        octal_state     3 "01 68 1"
        octal_drv       3 "1 68 01"
        sign            3 "1 +68 1"
        blank           3 ""
        extra_field     3 "1 68 1 0"
        tab             3 "1\t68 1"
        negative        3 "-1 68 1"
        leading_space   3 " 1 68 1"
        no_header       1 "state vm drv"
    } {
        dict set out $name [garble $n $line]
    }
    dict set out extra_entry "[trim::table_text [good_table] tt 7]5 6 7\n"
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set here [file dirname [file normalize [info script]]]
    source [file join $here .. .. tcl trim.tcl]
    file mkdir [file join $here tables]
    dict for {name text} [cases::tables] {
        set f [open [file join $here tables $name.txt] w]
        puts -nonewline $f $text
        close $f
    }
}
