# Each code c has a base phase beta(c) and base gain gamma(c); measured at driver code d
# it reads phase beta + theta(d) and gain gamma + (d - 4) dB. theta(d) is a per-driver-code
# phase offset. The 128 codes split into 64 intended codes c_i = (37 i + 31) mod 128
# (state 0 -> code 31) and 64 decoys e_i = c_i xor 64. At its own levelling driver code,
# c_i sits within 0.25 deg of phi0 + 5.625 i and e_i 1.2 deg off; the decoys level at
# drv 4, the intended codes at drv 7 - k_i with k_i = 3i mod 8. So the known table is
# state i -> {c_i, 7 - k_i}. Measured at drv 4, an intended code is off by up to 4 deg and
# the decoy wins: picking at drv 4 gives a different, worse table.
namespace eval synth {
    variable theta {-4.0 -2.5 -1.5 -0.5 0.0 0.75 1.75 3.0}
    variable itot 3.1e-3
}

proc synth::build {phi0} {
    variable theta
    variable beta
    variable gamma
    variable expect
    array unset beta
    array unset gamma
    set expect [dict create]
    for {set i 0} {$i < 64} {incr i} {
        set c [expr {(37 * $i + 31) % 128}]
        set e [expr {$c ^ 64}]
        set k [expr {(3 * $i) % 8}]
        set eps [expr {$i == 0 ? 0.0 : 0.125 * ((7 * $i) % 5 - 2)}]
        set d [expr {7 - $k}]
        set beta($c) [expr {$phi0 + 5.625 * $i + $eps - [lindex $theta $d]}]
        set beta($e) [expr {$phi0 + 5.625 * $i + (($i % 2) ? 1.2 : -1.2) - [lindex $theta 4]}]
        foreach x [list $c $e] kk [list $k 3] {
            set eta [expr {$x == 31 ? 0.0 : 0.05 + 0.2 * (($x * 13) % 7) / 6.0}]
            set gamma($x) [expr {-2.0 + $kk + $eta}]
        }
        dict set expect $i [list $c $d]
    }
    return $expect
}

# A record as the bench makes it, with correct read-backs at 27 C, 1.8 V.
proc synth::rec {seq c d} {
    variable theta
    variable beta
    variable gamma
    variable itot
    set a [expr {$c & 31}]
    set p [expr {$beta($c) + [lindex $theta $d]}]
    set g [expr {$gamma($c) + $d - 4}]
    return [dict create seq $seq code $c drv $d rseq $seq temp 27.0 vdd 1.8 \
        ii [expr {$itot * $a / 31.0}] iq [expr {$itot * (31 - $a) / 31.0}] \
        g240 [expr {$g + 0.1}] p240 [trim::wrap [expr {$p - 2.0}]] \
        g244 $g p244 [trim::wrap $p] \
        g248 [expr {$g - 0.1 + 0.01 * ($c % 3)}] p248 [trim::wrap [expr {$p + 2.0 + 0.05 * ($c % 4)}]]]
}

proc synth::recs {pairs} {
    set out {}
    set s 0
    foreach p $pairs { lappend out [rec [incr s] {*}$p] }
    return $out
}

# The whole procedure (steps 2-4) on the synthetic channel; order: identity or reverse.
proc synth::run {{order identity} {atdrv4 0}} {
    set pairs {}
    for {set c 0} {$c < 128} {incr c} { lappend pairs [list $c 4] }
    set rec4 [recs $pairs]
    set pairs {}
    for {set d 0} {$d < 8} {incr d} { lappend pairs [list 31 $d] }
    set rec31 [recs $pairs]
    if {$order eq "reverse"} { set rec4 [lreverse $rec4]; set rec31 [lreverse $rec31] }
    set pred [trim::predict $rec4 $rec31]
    set pairs {}
    for {set c 0} {$c < 128} {incr c} {
        lappend pairs [list $c [expr {$atdrv4 ? 4 : [dict get $pred $c]}]]
    }
    set recp [recs $pairs]
    if {$order eq "reverse"} { set recp [lreverse $recp] }
    set pmap [trim::phase_pick $recp]
    set pairs {}
    foreach c [lsort -integer -unique [dict values $pmap]] {
        for {set d 0} {$d < 8} {incr d} { lappend pairs [list $c $d] }
    }
    set recg [recs $pairs]
    if {$order eq "reverse"} { set recg [lreverse $recg] }
    return [list $pred [trim::gain_pick $pmap $recg]]
}

# Phase RMS (deg) of a table on the synthetic channel at 2.44 GHz.
proc synth::phase_rms {table} {
    set pairs {}
    dict for {i e} $table { lappend pairs $e }
    return [dict get [trim::figures $table [recs [lsort -unique $pairs]]] 244 phase_rms]
}
