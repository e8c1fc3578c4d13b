package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
set post [file join $root benches wake_post.tcl]
source $post

# waveform on a 0.1 ns grid from 0 to 1000 ns, value from the command prefix f applied to t
proc wave {f} {
    set rows {}
    for {set k 0} {$k <= 10000} {incr k} {
        set t [expr {$k*1e-10}]
        lappend rows [list $t [{*}$f $t]]
    }
    return $rows
}
proc rise {v1 tau t} {
    expr {$t < 20e-9 ? 0.0 : $v1*(1.0 - exp(-($t - 20e-9)/$tau))}
}
proc fall {v0 v1 tau t} {
    expr {$t < 20e-9 ? $v0 : $v1 + ($v0 - $v1)*exp(-($t - 20e-9)/$tau)}
}
# in the 1% band at 40 ns, out again from 60 to 70 ns
proc bump {t} {
    if {$t < 40e-9} { return 0.0 }
    if {$t >= 60e-9 && $t < 70e-9} { return 1.5 }
    return 1.4
}
proc settle_ns {rows} {
    lassign [wake::settle $rows 900e-9 1000e-9 0.01 20e-9] fin ts
    return [format %.2f [expr {$ts*1e9}]]
}

test settle-1 {exponential, tau 10 ns: 10 ns ln(100) after the edge} {
    settle_ns [wave {rise 1.4 10e-9}]
} 46.00

test settle-2 {twice the time constant, twice the time} {
    settle_ns [wave {rise 1.4 20e-9}]
} 92.10

test settle-3 {overshoot after first entry: the last exit counts} {
    settle_ns [wave bump]
} 49.90

test settle-4 {falling edge} {
    settle_ns [wave {fall 1.8 0.9 10e-9}]
} 46.00

test settle-5 {negative final value: the band is relative to its magnitude} {
    settle_ns [wave {rise -1.4 10e-9}]
} 46.00

# 1.0 V rising to 1.2 V across the window: its mean, not its last sample
proc ramp {t} {
    expr {$t < 900e-9 ? 1.0 : 1.0 + 0.2*($t - 900e-9)/100e-9}
}
test settle-6 {final value is the mean of the window} {
    format %.4f [lindex [wake::settle [wave ramp] 900e-9 1000e-9 0.01 20e-9] 0]
} 1.1000

# the whole post in its own tclsh, on files written here
proc case {name pd vcm} {
    set dir [makeDirectory $name]
    set f [open [file join $dir pd_op.txt] w]
    puts $f $pd
    close $f
    if {$vcm ne "none"} {
        set f [open [file join $dir vcm.dat] w]
        foreach row $vcm { puts $f $row }
        close $f
    }
    set ::env(SIGNOFF_DIR) $dir
    set out [exec [info nameofexecutable] $::post]
    unset ::env(SIGNOFF_DIR)
    return $out
}
set pd_ok "0 1e-9 0 2e-9 0 1e-9 0 3e-9 0 1.8"

test post-1 {missing vcm.dat: no figure} {
    string match "no figure: missing*vcm.dat*" [case p1 $pd_ok none]
} 1

test post-2 {garbled vcm.dat: no figure} {
    string match "no figure:*not a number*" [case p2 $pd_ok {{0 0} {1e-9 0x1f}}]
} 1

test post-3 {vcm.dat short of 500 ns: no figure} {
    string match "no figure:*before 500 ns*" [case p3 $pd_ok {{0 0} {300e-9 1.4}}]
} 1

test post-4 {vcm left at 0.3 V in power-down: no figure} {
    string match "no figure: power-down*vcm*" [case p4 "0 0.3 0 0 0 0 0 0 0 1.8" none]
} 1

test post-5 {vcm figure printed before the carrier is read} {
    string match "vcm_settle_ns = 46.00*no figure: missing*wake.dat*" \
        [case p5 $pd_ok [wave {rise 1.4 10e-9}]]
} 1

# the carrier on the bench's grid (40 points a cycle to 500 ns); the command prefix f gives
# its magnitude and phase (deg) at t
proc carrier {f} {
    set fc 2.44e9
    set pi [expr {acos(-1)}]
    set rows {}
    for {set n 0} {$n <= 48800} {incr n} {
        set t [expr {$n/(40.0*$fc)}]
        lassign [{*}$f $t] m p
        lappend rows [format "%.9e %.6e" $t [expr {$m*sin(2*$pi*$fc*$t + $p*$pi/180)}]]
    }
    return $rows
}
proc grow {tau t} { list [expr {$t < 20e-9 ? 0.0 : 0.05*(1.0 - exp(-($t - 20e-9)/$tau))}] 0.0 }
proc turn {tau t} { list 0.05 [expr {$t < 20e-9 ? 10.0 : 10.0*exp(-($t - 20e-9)/$tau)}] }
# settled from 40 ns, then 1 dB high from 200 to 210 ns
proc late {t} { list [expr {$t < 40e-9 ? 0.0 : ($t >= 200e-9 && $t < 210e-9 ? 0.0561 : 0.05)}] 0.0 }
proc crawl {t} { list [expr {0.05*(1.0 - exp(-$t/400e-9))}] 0.0 }

proc wake_case {name f} {
    set dir [makeDirectory $name]
    set fh [open [file join $dir wake.dat] w]
    puts $fh [join [carrier $f] \n]
    close $fh
    return [case $name $::pd_ok [wave {rise 1.4 10e-9}]]
}
proc t_wake {out} {
    if {![regexp -line {^t_wake_ns = (\S+)$} $out -> v]} { return none }
    return $v
}

test wake-1 {known answer: amplitude 1 - exp(-t/10 ns) is within 0.5 dB 28.8 ns after the edge} {
    expr {abs([t_wake [wake_case w1 {grow 10e-9}]] - 28.8) < 0.5}
} 1

test wake-2 {twice the time constant, twice the time} {
    expr {abs([t_wake [wake_case w2 {grow 20e-9}]] - 57.7) < 0.5}
} 1

test wake-3 {phase 10 deg decaying with 10 ns is within 3 deg after 12.0 ns} {
    expr {abs([t_wake [wake_case w3 {turn 10e-9}]] - 12.0) < 0.5}
} 1

test wake-4 {a late excursion counts, not the first entry} {
    expr {abs([t_wake [wake_case w4 late]] - 190.0) < 0.5}
} 1

test wake-5 {a carrier still moving at the end of the run gives no figure} {
    set out [wake_case w5 crawl]
    list [t_wake $out] [string match "*no figure: not settled*" $out]
} {none 1}

cleanupTests
