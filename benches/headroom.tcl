# Least Vds - Vdsat of the devices meant to be saturated, at code 31 (all 31 units on the
# I+ pair), quiet and at full swing, at drv 7 and at drv 0. The stage-1 output common mode
# is read in the quiet part of both runs, to show that the dump pair holds it. Every device
# is found by its gate and the nets its channel joins, in whichever leaf holds it, so a
# drawn leaf (devices renumbered, nets kept) is probed the same way. Switches, logic and
# devices without current in the state (the off pairs, the dump pair at drv 7) are left
# out. ngspice gives vds and vdsat with the device's own sign, so the margin is
# vds - vdsat for both kinds.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl netlist.tcl]

proc fail {msg} {
    puts stderr "headroom: ERROR: $msg"
    exit 1
}

# the leaves and their instances in cells/phaser_channel.sp
set leaves {vm_core xchan.xvm driver xchan.xdrv bias xchan.xbias ppf xchan.xppf}

# saturated devices: kind, gate, channel nets. The vcm regulator's tail stand-in (gate on
# vcm, between ncm and vss) and the upper of its two feed devices (between vdd and xpm) are
# in triode by design and are left out.
set saturated {
    {nfet ip vmn tip} {nfet in vmp tip}
    {nfet vbn_dac b0 vss} {nfet vbn_dac b1 vss} {nfet vbn_dac b2 vss} {nfet vbn_dac b3 vss}
    {nfet vbn_dac b4 vss}
    {nfet vmp s1n tl} {nfet vmn s1p tl} {nfet vbn_d1 tl vss} {nfet vbn_d1 xa vss}
    {nfet vbn_d1 xb vss} {nfet vbn_d1 xc vss} {nfet s1p rf_outn t2} {nfet s1n rf_outp t2}
    {nfet vbn_d2 t2 vss}
    {nfet iref iref vss} {nfet iref nm vss} {pfet vbp vbp vdd} {pfet vbp vbn_dac vdd}
    {nfet vbn_dac vbn_dac vss} {pfet vbp vbn_d1 vdd} {nfet vbn_d1 vbn_d1 vss}
    {pfet vbp vbn_d2 vdd} {nfet vbn_d2 vbn_d2 vss} {pfet vbp xs xpm} {nfet vcm xs ncm}
    {nfet xs y vss} {pfet y y vdd} {pfet y vcm vdd} {nfet iref vcm vss}
}
# in the tail only at drv 0
set dump {{nfet vci s1n td} {nfet vci s1p td}}

# {label vds vdsat sign} of every device that a list of look-ups finds, over all leaves
proc probes {netlist list} {
    global leaves
    foreach {subckt path} $leaves {
        if {[catch {netlist::elements $netlist $subckt} elements($subckt)]} { fail $elements($subckt) }
    }
    set out {}
    foreach d $list {
        lassign $d kind gate a b
        set model sky130_fd_pr__${kind}_01v8
        set found 0
        foreach {subckt path} $leaves {
            # vds follows the netlist's drain, which an extracted finger may have on either end
            foreach x [netlist::mos_between $elements($subckt) $model $gate $a $b] {
                lassign $x name sign
                lappend out [list "$path.$name ($gate, $a-$b)" [netlist::probe $path $name $model vds] \
                    [netlist::probe $path $name $model vdsat] $sign]
                incr found
            }
        }
        if {!$found} { fail "no $model gated by $gate between $a and $b in any leaf of $netlist" }
    }
    return $out
}

foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($v)] || $env($v) eq ""} { fail "environment variable $v is not set" }
}
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set dir [file normalize $env(SIGNOFF_DIR)]
file mkdir $dir

set devs [probes $netlist $saturated]
set devs0 [concat $devs [probes $netlist $dump]]

set f [open [file join $dir headroom.sp] w]
puts $f "headroom deck (written by benches/headroom.tcl)
.include $header
.include $netlist
.include [file join $root cells phaser_channel.sp]
.include [file join $root benches fixture.inc]
* -8 dBm available into 100 ohm (0.3566 V peak EMF), which puts the output near its 1 dB
* point at tt, reached by a linear rise from 5 ns to 10 ns
Bamp amp 0 V = 0.3566*min(max((time - 5e-9)/5e-9, 0), 1)
Bsp sp 0 V = 0.5*v(amp)*sin(2*pi*2.44e9*time)
Bsn sn 0 V = -0.5*v(amp)*sin(2*pi*2.44e9*time)
Ven en 0 {vdd}
Vvm6 vm6 0 0
Vvm5 vm5 0 0
Vvm4 vm4 0 {vdd}
Vvm3 vm3 0 {vdd}
Vvm2 vm2 0 {vdd}
Vvm1 vm1 0 {vdd}
Vvm0 vm0 0 {vdd}
Vdrv2 drv2 0 {vdd}
Vdrv1 drv1 0 {vdd}
Vdrv0 drv0 0 {vdd}
.control
set num_threads=1"
foreach pass {7 0} list [list $devs $devs0] {
    if {$pass == 0} {
        puts $f "alter vdrv2 dc = 0\nalter vdrv1 dc = 0\nalter vdrv0 dc = 0"
    }
    puts $f "destroy all"
    puts $f "save v(xchan.xdrv.s1p) v(xchan.xdrv.s1n)"
    foreach d $list { puts $f "save [lindex $d 1] [lindex $d 2]" }
    puts $f "tran 5p 30n 0 5p"
    puts $f "let s1c = (v(xchan.xdrv.s1p) + v(xchan.xdrv.s1n))/2"
    puts $f "meas tran s1cm avg s1c from=1n to=4n"
    puts $f "echo \"s1cm $pass = \$&s1cm\""
    set k 0
    foreach d $list {
        lassign $d label vds vdsat sign
        puts $f "let mg = 1000*vecmin([expr {$sign < 0 ? "-" : ""}]$vds - $vdsat)"
        puts $f "echo \"margin $pass $k = \$&mg\""
        incr k
    }
}
puts $f ".endc\n.end"
close $f

cd $dir
if {[catch {exec ngspice -b headroom.sp > ngspice.log 2>@1} msg]} {
    fail "ngspice failed: $msg (see ngspice.log)"
}
set f [open ngspice.log]
set log [read $f]
close $f
if {[regexp -nocase -line {^.*(error|singular|timestep too small).*$} $log line]} {
    fail "ngspice: $line (see ngspice.log)"
}

set worst {}
foreach pass {7 0} list [list $devs $devs0] {
    set k 0
    foreach d $list {
        if {![regexp -line "^margin $pass $k = (\\S+)\\s*\$" $log -> mv] ||
                [catch {expr {double($mv)}} mv]} {
            fail "no margin for [lindex $d 0] at drv $pass (see ngspice.log)"
        }
        puts [format "margin of %s at drv %d: %.1f mV" [lindex $d 0] $pass $mv]
        if {$worst eq "" || $mv < [lindex $worst 0]} { set worst [list $mv "[lindex $d 0] at drv $pass"] }
        incr k
    }
}
foreach pass {7 0} {
    if {![regexp -line "^s1cm $pass = (\\S+)\\s*\$" $log -> v] || [catch {expr {double($v)}} s1cm($pass)]} {
        fail "no stage-1 output common mode at drv $pass (see ngspice.log)"
    }
}
puts [format "min_margin_mv = %.2f" [lindex $worst 0]]
puts [format "s1_cm_drv7_v = %.4f" $s1cm(7)]
puts [format "s1_cm_shift_mv = %.2f" [expr {1000*($s1cm(0) - $s1cm(7))}]]
puts "headroom is set by [lindex $worst 1]"
