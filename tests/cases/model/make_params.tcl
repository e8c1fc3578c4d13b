# Writes the parameter cases of tests/model.test into tests/cases/model/ when run as
# `tclsh tests/cases/model/make_params.tcl`; the test sources it to check that they are
# current.

namespace eval pcases {}

# A channel with a known answer: the ppf gives I = 0.5 and Q = 0.5j per volt of EMF, each
# pair's gain is +-n/31 (real, minus for the minus pairs), the driver 0.2 dB a code about
# drv 4 with a phase of -1, 0, +1 deg at 2.40, 2.44, 2.48 GHz. So S21 of code c at drv d
# has the designed phase of c plus that driver phase, and code 31 at drv 4 is 0 dB.
proc pcases::synthetic {} {
    set ppf [dict create]
    set pair [dict create]
    set driver [dict create]
    for {set a 0} {$a <= 31} {incr a} {
        dict set ppf $a [lrepeat 3 {0.5 0 0 0.5}]
    }
    foreach p {ip in qp qn} sign {1 -1 1 -1} {
        for {set n 0} {$n <= 31} {incr n} {
            dict set pair $p $n [lrepeat 3 [list [expr {$sign * $n / 31.0}] 0]]
        }
    }
    for {set d 0} {$d < 8} {incr d} {
        set m [expr {pow(10.0, ($d - 4) * 0.2 / 20.0)}]
        set row {}
        foreach deg {-1 0 1} {
            set ph [expr {$deg * acos(-1.0) / 180.0}]
            lappend row [list [expr {$m * cos($ph)}] [expr {$m * sin($ph)}]]
        }
        dict set driver $d $row
    }
    return [model::params_text [dict create ppf $ppf pair $pair driver $driver] \
        "synthetic channel with a known answer (tests/cases/model/make_params.tcl)"]
}

# the synthetic text with its line n (1 = first) replaced by new, or deleted
proc pcases::garble {n new} {
    set lines [split [synthetic] \n]
    if {$new eq "DELETE"} {
        set lines [lreplace $lines [expr {$n - 1}] [expr {$n - 1}]]
    } else {
        lset lines [expr {$n - 1}] $new
    }
    return [join $lines \n]
}

# Line numbers in the synthetic file: 1 comment, 2-4 freq, 5-100 ppf (a, k), 101-484 pair
# (ip, in, qp, qn; n, k), 485-508 driver (d, k).
proc pcases::params {} {
    set out [dict create synthetic [synthetic]]
    foreach {name n line} {
        missing_pair     200 DELETE
        missing_freq       3 DELETE
        duplicate        102 "pair ip 0 0 0 0"
        octal_index      110 "pair ip 03 0 0.09677419355 0"
        hex_value        110 "pair ip 3 0 0x1f 0"
        nan_value        110 "pair ip 3 0 nan 0"
        inf_value        110 "pair ip 3 0 inf 0"
        text_value       110 "pair ip 3 0 abc 0"
        bare_exponent    110 "pair ip 3 0 1e 0"
        two_points       110 "pair ip 3 0 1.2.3 0"
        x_index          110 "pair ip x 0 0.09677419355 0"
        tab              110 "pair ip 3 0\t0.09677419355 0"
        double_space     110 "pair ip 3 0  0.09677419355 0"
        leading_space    110 " pair ip 3 0 0.09677419355 0"
        trailing_space   110 "pair ip 3 0 0.09677419355 0 "
        extra_field      110 "pair ip 3 0 0.09677419355 0 0"
        short_field      110 "pair ip 3 0 0.09677419355"
        unknown_pair     110 "pair iq 3 0 0.09677419355 0"
        count_range      110 "pair ip 32 0 0.09677419355 0"
        freq_range       110 "pair ip 3 3 0.09677419355 0"
        driver_range     485 "driver 8 0 0.9549925860 -0.01666779209"
        unknown_entry    485 "gain 0 0 0.9549925860 -0.01666779209"
        empty_line       300 ""
        freq_order         4 "freq 2 2.30"
    } {
        dict set out $name [garble $n $line]
    }
    dict set out empty ""
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set here [file dirname [file normalize [info script]]]
    source [file join $here .. .. .. tcl trim.tcl]
    source [file join $here .. .. .. tcl model.tcl]
    dict for {name text} [pcases::params] {
        set f [open [file join $here $name.txt] w]
        puts -nonewline $f $text
        close $f
    }
}
