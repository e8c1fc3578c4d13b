#!/usr/bin/env tclsh
# Post-processing of benches/wake.sp (DR-7). Reads, in $SIGNOFF_DIR:
#   wake.dat   time, v(rf_outp - rf_outn) on a grid of 40 points a carrier cycle
#   pd_op.txt  the power-down operating point: vcm, vbn_dac, vbn_d1, vbn_d2, vdd
# Each carrier cycle is demodulated against the carrier. The settled value is the mean
# over 900-1000 ns. t_wake is the end of the last cycle whose amplitude is more than
# 0.5 dB or whose phase is more than 3 degrees from it, counted from the enable edge at
# 20 ns. t_wake_ns is printed only when the 800-900 ns and 900-1000 ns means agree within
# 0.05 dB and 0.3 degrees and the power-down operating point held every mirror gate and
# vcm below 50 mV; otherwise the reason is printed, the figure is missing and the row fails.
source [file join [file dirname [info script]] .. tcl carrier.tcl]

set fc 2.44e9
set npc 40
set t_en 20e-9
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

# wrdata writes a (scale, value) pair of columns for each vector
set pd [lindex [carrier::read_rows [file join $dir pd_op.txt] 10] 0]
foreach {name col} {vcm 1 vbn_dac 3 vbn_d1 5 vbn_d2 7} {
    set v [lindex $pd $col]
    if {abs($v) > 0.05} { carrier::fail "power-down operating point leaves $name at $v V" }
}

set amps [carrier::cycles [carrier::read_rows [file join $dir wake.dat] 2] 1 $fc $npc]
set ncyc [llength $amps]
# cycle k spans [k, k+1]/fc
set c800 [expr {int(ceil(800e-9*$fc))}]
set c900 [expr {int(ceil(900e-9*$fc))}]
set c1000 [expr {int(floor(1000e-9*$fc)) - 1}]
if {$ncyc <= $c1000} { carrier::fail "only $ncyc carrier cycles in wake.dat" }
set ref [carrier::mean $amps $c900 $c1000]
set late [carrier::mean $amps $c800 [expr {$c900 - 1}]]
lassign [carrier::compare $late $ref] ddb ddeg
if {abs($ddb) > 0.05 || abs($ddeg) > 0.3} {
    carrier::fail "not settled: 800-900 ns differs from 900-1000 ns by $ddb dB and $ddeg deg"
}

set last_out $t_en
for {set k 0} {$k < $ncyc} {incr k} {
    lassign [carrier::compare [lindex $amps $k] $ref] db dp
    if {abs($db) > 0.5 || abs($dp) > 3.0} { set last_out [expr {($k + 1)/$fc}] }
}
set tw [expr {max(0.0, ($last_out - $t_en)*1e9)}]
puts [format "t_wake_ns = %.2f" $tw]
# settled S21 = 2 |v_out| / vs, with vs = 0.1 V peak
puts [format "settled_gain_db = %.3f" [expr {20*log10(2*[carrier::mag $ref]/0.1)}]]
