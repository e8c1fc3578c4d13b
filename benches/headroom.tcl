# Least Vds - Vdsat of the devices meant to be saturated, at code 31 (all 31 units on the
# I+ pair), quiet and at full swing, at drv 7 and at drv 0. The stage-1 output common mode
# is read in the quiet part of both runs, to show that the dump pair holds it. vm_core's devices are found by
# the nets they join, so an extracted core (devices renumbered, nets kept) is probed too;
# driver and bias stay schematic and are named. Switches, logic and devices without current
# in the state (the off pairs, the dump pair at drv 7) are left out. ngspice gives vds and
# vdsat with the device's own sign, so the margin is vds - vdsat for both kinds.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl netlist.tcl]

proc fail {msg} {
    puts stderr "headroom: ERROR: $msg"
    exit 1
}

# saturated devices of the driver and the bias, by instance
set named {
    xdrv {
        {xm1a nfet} {xm1b nfet} {xmt0 nfet} {xmta nfet} {xmtb nfet} {xmtc nfet}
        {xm2a nfet} {xm2b nfet} {xmt2 nfet}
    }
    xbias {
        {xn0 nfet} {xn1 nfet} {xp0 pfet} {xpdac pfet} {xrdac nfet} {xpd1 pfet}
        {xrd1 nfet} {xpd2a pfet} {xpd2b pfet} {xrd2a nfet} {xrd2b nfet} {xprb pfet}
        {xms nfet} {xng nfet} {xpy pfet} {xpo pfet} {xnbl nfet}
    }
}
# in the tail only at drv 0
set dump {{xmda nfet} {xmdb nfet}}

proc kit {kind} { return sky130_fd_pr__${kind}_01v8 }

proc named_probes {path list} {
    set out {}
    foreach d $list {
        lassign $d name kind
        lappend out [list "$path.$name" [netlist::probe xchan.$path $name [kit $kind] vds] \
            [netlist::probe xchan.$path $name [kit $kind] vdsat] 1]
    }
    return $out
}

# vm_core at code 31: the I+ pair and every unit source
proc core_probes {netlist} {
    set model [kit nfet]
    if {[catch {netlist::elements $netlist vm_core} elements]} { fail $elements }
    set groups [list {ip vmn tip} {in vmp tip}]
    for {set k 0} {$k < 5} {incr k} { lappend groups [list vbn_dac b$k vss] }
    set out {}
    foreach g $groups {
        lassign $g gate a b
        if {[catch {netlist::mos_required $elements $model $gate $a $b} found]} { fail "$found in vm_core of $netlist" }
        # vds follows the netlist's drain, which an extracted finger may have on either end
        foreach x $found {
            lassign $x name sign
            set vds [netlist::probe xchan.xvm $name $model vds]
            lappend out [list "xvm.$name ($gate, $a-$b)" $vds \
                [netlist::probe xchan.xvm $name $model vdsat] $sign]
        }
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

set devs [concat [core_probes $netlist] [named_probes xdrv [dict get $named xdrv]] \
    [named_probes xbias [dict get $named xbias]]]
set devs0 [concat $devs [named_probes xdrv $dump]]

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
