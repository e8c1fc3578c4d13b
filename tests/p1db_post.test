package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
set post [file join $root benches p1db_post.tcl]
source $post

test onedb-1 {the 1 dB point is interpolated between the steps that straddle it} {
    format %.6f [p1db::one_db {10 10 10 9.6 8.8} {-4 -2 0 2 4}]
} 3.500000

test onedb-2 {no 1 dB of compression gives no point} {
    p1db::one_db {10 10 10 9.6 9.1} {-4 -2 0 2 4}
} {}

test onedb-3 {the reference is the mean of the first three steps} {
    p1db::one_db {10.5 10 9.5 9.0 8.0} {-4 -2 0 2 4}
} 2.0

# A wrdata file of the bench: 19 steps of 20 cycles at 40 points a cycle; each column pair
# is time and a sine whose amplitude gives S21 = 10 dB up to step `knee` and 0.5 dB less
# for each step after it; the other columns stay linear.
proc dat {path knee} {
    set fc 2.44e9
    set pi [expr {acos(-1)}]
    set f [open $path w]
    for {set n 0} {$n < 19*20*40} {incr n} {
        set t [expr {$n/(40.0*$fc)}]
        set k [expr {$n/800}]
        set s21 [expr {10.0 - 0.5*max(0, $k - $knee)}]
        set pout [expr {-30 + 2*$k + $s21}]
        set vout [expr {sqrt(200e-3*pow(10, $pout/10.0))}]
        set ph [expr {sin(2*$pi*$fc*$t)}]
        set vin [expr {sqrt(0.8*pow(10, (-30 + 2*$k)/10.0))/4}]
        puts $f [format "%.9e %.6e %.9e %.6e %.9e %.6e %.9e %.6e" $t [expr {$vin*$ph}] \
            $t [expr {2*$vin*$ph}] $t [expr {4*$vin*$ph}] $t [expr {$vout*$ph}]]
    }
    close $f
}

proc run {knee_a knee_b} {
    set dir [file join [temporaryDirectory] p1db_[pid]_$knee_a$knee_b]
    file mkdir $dir
    dat [file join $dir p1db_a.dat] $knee_a
    dat [file join $dir p1db_b.dat] $knee_b
    set ::env(SIGNOFF_DIR) $dir
    set out [exec [info nameofexecutable] $::post 2>@1]
    unset ::env(SIGNOFF_DIR)
    file delete -force $dir
    return $out
}

proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)\$" $out -> v]} { return none }
    return $v
}

test post-1 {known answer: S21 falls 1 dB two steps past step 7, so op1db is -30 + 18 + 9 dBm} -body {
    set out [run 7 8]
    list [figure $out op1db_dbm] [figure $out op1db_a_dbm] [figure $out op1db_b_dbm] [figure $out gain_ss_a_db]
} -result {-3.000 -3.000 -1.000 10.000}

test post-2 {the lower pair is printed in either order} -body {
    set out [run 8 7]
    list [figure $out op1db_dbm] [figure $out op1db_a_dbm] [figure $out op1db_b_dbm]
} -result {-3.000 -1.000 -3.000}

test post-3 {a pair that never compresses gives no figure} -body {
    set out [run 7 30]
    list [figure $out op1db_dbm] [string match "*no figure: pair b does not compress*" $out]
} -result {none 1}

cleanupTests
