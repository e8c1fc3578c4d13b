drc off
units internal
snap internal
load vm_core
select top cell

source [file join [file dirname [info script]] shapes.tcl]

# ---- HELPERS ----

# wires named in names, from base up at step
proc stack {base step names} {
    set d {}
    set y $base
    foreach n $names {
        dict set d $n $y
        set y [expr {$y + $step}]
    }
    return $d
}

# The kit draws an l=0.15 device with strips at a 0.48 pitch and contacts gate j on top
# when j is odd, below when even. Odd strips go to an m2 bar at +w/4, even ones to a bar
# at -w/4, and the gates to an m1 loop closed by a strap on side s.
proc strips {cx s nf} {
    if {$nf == 1} { return [list [expr {$cx - $s * 0.22}] [expr {$cx + $s * 0.22}]] }
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$cx + $s * ($i - $nf / 2.0) * 0.48}] }
    return $xs
}
proc mos_wire {cx cy s nf w hv} {
    set xs [strips $cx $s $nf]
    foreach par {0 1} y [list [expr {$cy - $w / 4.0}] [expr {$cy + $w / 4.0}]] {
        set lo 1e9
        set hi -1e9
        for {set i $par} {$i <= $nf} {incr i 2} {
            set x [lindex $xs $i]
            v1 $x $y $hv
            set lo [expr {min($lo, $x)}]
            set hi [expr {max($hi, $x)}]
        }
        rect m2 [expr {$lo - 0.16}] [expr {$y - $hv / 2}] [expr {$hi + 0.16}] [expr {$y + $hv / 2}]
    }
    if {$nf == 1} { return $cx }
    return [gate_loop $cx $cy $s $nf $w]
}
proc gate_loop {cx cy s nf w} {
    set e [expr {$nf * 0.24}]
    set y1 [expr {$w / 2.0 + 0.16}]
    set y2 [expr {$w / 2.0 + 0.39}]
    set xt [expr {$cx + $s * ((1 - ($nf - 1) / 2.0) * 0.48 - 0.145)}]
    set xb [expr {$cx + $s * ((0 - ($nf - 1) / 2.0) * 0.48 - 0.145)}]
    set xo [expr {$cx + $s * ($e + 0.45)}]
    set xi [expr {$cx + $s * ($e + 0.28)}]
    rect m1 $xt [expr {$cy + $y1}] $xo [expr {$cy + $y2}]
    rect m1 $xb [expr {$cy - $y1}] $xo [expr {$cy - $y2}]
    rect m1 $xi [expr {$cy - $y2}] $xo [expr {$cy + $y2}]
    return [expr {($xi + $xo) / 2.0}]
}
# one-finger dummy: strips and gate joined below, tied to the guard ring on side o
proc mos_dummy {cx cy o w} {
    foreach x [list [expr {$cx - 0.22}] [expr {$cx + 0.22}]] {
        rect m1 [expr {$x - 0.115}] [expr {$cy - $w / 2.0 - 0.2}] [expr {$x + 0.115}] [expr {$cy - $w / 2.0}]
    }
    rect m1 [expr {$cx - 0.335}] [expr {$cy - $w / 2.0 - 0.39}] [expr {$cx + 0.335}] [expr {$cy - $w / 2.0 - 0.16}]
    rect m1 [expr {$cx - 0.145}] [expr {$cy + $w / 2.0 + 0.16}] [expr {$cx + 0.145}] [expr {$cy + $w / 2.0 + 0.46}]
    set xr [expr {$cx + $o * 0.79}]
    mcon $xr $cy
    rect m1 $xr [expr {$cy - 0.145}] [expr {$cx + $o * 0.22}] [expr {$cy + 0.145}]
}

# ---- FLOORPLAN ----

set vss_x1 0.5
set vss_x2 2.0
set vdd_x 2.8

# unit array: 5 x 13 sites of 9.26 x 1.93, each the kit's 8 um finger turned to run along
# x. The core of 3 x 11 (rows from the bottom) sits in a ring of dummies, and each bit is
# point-symmetric about the centre site, which is bit 0; the reference diode (r) sits
# beside it.
set ux0 7.77
set uy0 1.525
set core {
    {4 4 4}
    {3 3 3}
    {4 4 4}
    {2 2 3}
    {4 1 4}
    {r 0 d}
    {4 1 4}
    {3 2 2}
    {4 4 4}
    {3 3 3}
    {4 4 4}
}
set ncol [expr {[llength [lindex $core 0]] + 2}]
set nrow [expr {[llength $core] + 2}]
# drain taps along the finger: a bit's track clears the code switch sources that land on
# its wire of channel E or below it
set bit_dx {4 -3.2 3 -2.4 2 1.4 1 2.2 0 3.0}

proc ux {c} { expr {$::ux0 + $c * 9.26} }
proc uy {r} { expr {$::uy0 + $r * 1.93} }

# vbn_dac joiner, channel E: bits
set yvbn [expr {[uy [expr {$nrow - 1}]] + 1.865}]
set yE [stack [expr {$yvbn + 0.8}] 0.8 {4 3 2 1 0}]
# switch band: code switches, sign switches, bottoms in line; the switch drivers in a
# column of their own right of the sign switches
set ybb [expr {[dict get $yE 0] + 0.75}]
set code_x0 3.5
set sign_x0 36.6
set ys [expr {$ybb + 8.785}]
set drv_x0 50.8
# channel D: code pins, true and complement gates, sides, sign pins and gates
set yD [stack [expr {$ybb + 14.3}] 0.6 {vm4 vm4t vm4b vm3 vm3t vm3b vm2 vm2t vm2b vm1 vm1t vm1b vm0 vm0t vm0b}]
dict set yD sq [expr {[dict get $yD vm0b] + 0.75}]
dict set yD si [expr {[dict get $yD sq] + 0.8}]
dict for {n y} [stack [expr {[dict get $yD si] + 0.75}] 0.6 {vm5 vm5t vm5b vm6 vm6t vm6b}] { dict set yD $n $y }
# channel C: tails
set yC [stack [expr {[dict get $yD vm6b] + 1.2}] 0.9 {tqn tqp tin tip}]
# pairs
set yp [expr {[dict get $yC tip] + 4.5}]
set pair_x0 3.5
# channel B: gates and outputs between vss shields
set yB {}
foreach {n dy} {qn 5.0 qp 5.6 in 6.8 ip 7.4 vmn 8.8 vmp 10.4} { dict set yB $n [expr {$yp + $dy}] }
set shields [lmap dy {4.4 6.2 8.0 11.2} {expr {$yp + $dy}}]
# loads
set yr [expr {$yp + 16.15}]
set res_x0 14.78
set vdd_y [expr {$yr + 5.55}]

# ---- UNIT SOURCES ----

set low {}
for {set r 0} {$r < $nrow} {incr r} {
    set y [uy $r]
    for {set c 0} {$c < $ncol} {incr c} {
        set x [ux $c]
        set k d
        if {$r >= 1 && $r < $nrow - 1 && $c >= 1 && $c < $ncol - 1} {
            set k [lindex $core [expr {$r - 1}] [expr {$c - 1}]]
        }
        dev U${r}_$c sky130_fd_pr__nfet_01v8 $x $y 2 w 8 nf 1 l 0.5 botc 0
        # lower strip is the source, to the column's vss bar
        rect m1 [expr {$x - 4.3}] [expr {$y - 0.51}] [expr {$x - 4.155}] [expr {$y - 0.28}]
        if {$k eq "d"} {
            rect m1 [expr {$x - 4.3}] [expr {$y + 0.28}] [expr {$x - 4.155}] [expr {$y + 0.51}]
            rect m1 [expr {$x + 3.6}] [expr {$y - 0.51}] [expr {$x + 4.235}] [expr {$y - 0.2}]
        } elseif {$k eq "r"} {
            # diode: the upper strip joins the gate line
            rect m1 [expr {$x + 3.6}] [expr {$y + 0.2}] [expr {$x + 4.235}] [expr {$y + 0.51}]
        } else {
            set xt [expr {$x + [dict get $bit_dx $k]}]
            v1 $xt [expr {$y + 0.395}]
            v2 $xt [expr {$y + 0.395}]
            if {![dict exists $low $c,$k]} { dict set low $c,$k [expr {$y + 0.395}] }
        }
    }
    mcon [expr {[ux 0] - 4.63}] $y
}
# vss: a bar at the source end of every column, joined below and above the array
set ya [expr {[uy 0] - 1.315}]
set yz [expr {[uy [expr {$nrow - 1}]] + 1.365}]
for {set c 0} {$c < $ncol} {incr c} {
    rect m1 [expr {[ux $c] - 4.8}] $ya [expr {[ux $c] - 4.3}] $yz
}
set xz [expr {[ux [expr {$ncol - 1}]] - 4.3}]
rect m1 $vss_x1 $ya $xz [expr {$ya + 0.4}]
rect m1 $vss_x1 [expr {$yz - 0.4}] $xz $yz
rect m1 $vss_x1 $ya [expr {[ux 0] - 4.3}] $yz

# gate lines, broken at dummies and joined on m2 to the vbn_dac joiner above the array
set xvbn {}
for {set c 1} {$c < $ncol - 1} {incr c} {
    set xg [expr {[ux $c] + 4.12}]
    set start {}
    set vias {}
    for {set r 1} {$r < $nrow} {incr r} {
        set unit [expr {$r < $nrow - 1 && [lindex $core [expr {$r - 1}] [expr {$c - 1}]] ne "d"}]
        if {$unit && $start eq ""} { set start $r }
        if {!$unit && $start ne ""} {
            set top [uy [expr {$r - 1}]]
            rect m1 [expr {$xg - 0.115}] [expr {[uy $start] - 0.23}] [expr {$xg + 0.115}] [expr {$top + 0.23}]
            v1 $xg $top
            lappend vias $top
            set start {}
        }
    }
    vwire m2 $xg [lindex $vias 0] $yvbn 0.3
    lappend xvbn $xg
}
hwire m2 [expr {[lindex $xvbn 0] - 0.15}] [expr {[lindex $xvbn end] + 0.15}] $yvbn 0.3

# bit tracks on m3, from each column's lowest unit of the bit up to channel E
dict for {ck y} $low {
    lassign [split $ck ,] c k
    set xt [expr {[ux $c] + [dict get $bit_dx $k]}]
    vwire m3 $xt $y [dict get $yE $k] 0.4
    v2 $xt [dict get $yE $k]
    dict lappend ends b$k $xt
}

# ---- CODE SWITCHES ----

# width and fingers of each bit, 2.4 um a unit. Where the height steps down, the lower
# device leaves out the contacts of its shared ring side, because the taller ring's
# contact pitch differs (licon.2).
set code_size {4 {9.6 4} 3 {9.6 2} 2 {4.8 2} 1 {4.8 1} 0 {2.4 1}}
set x $code_x0
set wl {}
foreach k {4 3 2 1 0} {
    lassign [dict get $code_size $k] w nf
    set wd [expr {$nf == 1 ? 1.58 : $nf * 0.48 + 1.14}]
    set cy [expr {$ybb + ($w + 1.57) / 2.0}]
    foreach side {i q} {
        set gate vm$k[expr {$side eq "q" ? "b" : "t"}]
        set cx [expr {$x + $wd / 2.0}]
        set ring [expr {$wl ne "" && $w != $wl ? {glc 0} : {}}]
        nfet C${side}$k $cx $cy 1 $w $nf l 0.15 {*}$ring
        set wl $w
        set xg [mos_wire $cx $cy 1 $nf $w 0.5]
        set xd $cx
        set xs $cx
        if {$nf == 1} {
            set xd [expr {$cx + 0.22}]
            set xs [expr {$cx - 0.22}]
            gate_riser $xg [expr {$cy + $w / 2.0 + 0.16}] [dict get $yD $gate] 0.29
            rect m1 [expr {$cx - 0.145}] [expr {$cy - $w / 2.0 - 0.46}] [expr {$cx + 0.145}] [expr {$cy - $w / 2.0 - 0.16}]
        } else {
            gate_riser $xg [expr {$cy + $w / 2.0 + 0.39}] [dict get $yD $gate]
        }
        riser $xd [expr {$cy + $w / 4.0}] [dict get $yD s$side]
        riser $xs [expr {$cy - $w / 4.0}] [dict get $yE $k]
        dict lappend ends s$side $xd
        dict lappend ends b$k $xs
        dict lappend ends $gate $xg
        set x [expr {$x + $wd}]
    }
}
mcon $code_x0 [expr {$ybb + 1.0}]
rect m1 $vss_x1 [expr {$ybb + 0.855}] [expr {$code_x0 + 0.115}] [expr {$ybb + 1.145}]

# sign switch guard rings to vss through the code switches' ring
rect li 24.2 [expr {$ybb + 1.6}] [expr {$sign_x0 + 0.2}] [expr {$ybb + 1.8}]

# ---- SIGN SWITCHES ----

# drain risers of in and ip on a pair source drop of their own tail, those of qp and qn
# where no pair drop reaches their tail's wire; source risers clear of them
set sign {in 6t tin si {38.57 37.17} qp 5b tqp sq {41.67 40.23} ip 6b tip si {43.73 45.21} qn 5t tqn sq {47.79 46.35}}
set x [expr {$sign_x0 + 1.53}]
foreach {name g t src rx} $sign {
    nfet S$name $x $ys 1 16 4 l 0.15
    set xg [mos_wire $x $ys 1 4 16 1.0]
    gate_riser $xg [expr {$ys + 8.39}] [dict get $yD vm$g]
    riser [lindex $rx 0] [expr {$ys + 4.0}] [dict get $yC $t]
    riser [lindex $rx 1] [expr {$ys - 4.0}] [dict get $yD $src]
    dict lappend ends vm$g $xg
    dict lappend ends $t [lindex $rx 0]
    dict lappend ends $src [lindex $rx 1]
    set x [expr {$x + 3.06}]
}

# ---- SWITCH DRIVERS ----

# One slice a pair at the kit's 1.58 um ring pitch, bits 6 5 4 3 2 1 0 from the left.
# From the top: P2 (6 um, the true gate up), PB (4 um, the complement up), N1 (1 um,
# vmKi down), N2 (0.6 um, the true gate down); rings abut along a row, rows 0.4 um
# apart, one n-well over both pfet rows. Below them the seven l=10 resistors in one array.
# Each slice has two m1 lanes (vmKi on the left, vmKt on the right) and two m3 lanes
# (the pin on the left, vmKb on the right).
set yP2 [expr {$ybb + 9.7}]
set yPB [expr {$yP2 - 3.915 - 0.4 - 2.915}]
set yN1 [expr {$yPB - 3.095 - 0.7 - 1.37}]
set yN2 [expr {$yN1 - 1.37 - 0.4 - 1.17}]
set yR [expr {$yN2 - 1.17 - 2.635 - 7.73}]
set ypin [expr {$yN1 + 1.37 + 0.355}]
proc sx {i} { expr {$::drv_x0 + 0.79 + 1.58 * $i} }
set drv_bits {6 5 4 3 2 1 0}
foreach k $drv_bits i {0 1 2 3 4 5 6} {
    set x [sx $i]
    dev DP2$k sky130_fd_pr__pfet_01v8 $x $yP2 0 w 6 nf 1 l 0.15 topc 0
    dev DPB$k sky130_fd_pr__pfet_01v8 $x $yPB 0 w 4 nf 1 l 0.15 topc 0
    dev DN1$k sky130_fd_pr__nfet_01v8 $x $yN1 0 w 1 nf 1 l 0.15 botc 0
    dev DN2$k sky130_fd_pr__nfet_01v8 $x $yN2 0 w 0.6 nf 1 l 0.15 botc 0
    # sources into the rings
    foreach y [list $yP2 $yPB $yN1 $yN2] {
        rect li [expr {$x - 0.875}] [expr {$y - 0.085}] [expr {$x - 0.135}] [expr {$y + 0.085}]
    }
    # pin: PB's lower gate to N1's upper gate, and up on m3 to its track
    rect m1 [expr {$x - 0.145}] [expr {$yN1 + 0.66}] [expr {$x + 0.145}] [expr {$yPB - 2.205}]
    v1 [expr {$x - 0.2}] $ypin
    v2 [expr {$x - 0.4}] $ypin
    vwire m3 [expr {$x - 0.4}] $ypin [dict get $yD vm$k] 0.33
    v2 [expr {$x - 0.4}] [dict get $yD vm$k]
    dict lappend ends vm$k [expr {$x - 0.4}]
    # vmKi: N1's drain to N2's gate, and on the left m1 lane to P2's lower gate
    rect m1 [expr {$x + 0.105}] [expr {$yN2 + 0.46}] [expr {$x + 0.335}] [expr {$yN1 - 0.5}]
    rect m1 [expr {$x - 0.67}] [expr {$yN2 + 0.46}] [expr {$x + 0.145}] [expr {$yN2 + 0.69}]
    rect m1 [expr {$x - 0.67}] [expr {$yP2 - 3.435}] [expr {$x + 0.145}] [expr {$yP2 - 3.205}]
    # vmKt: both drains on the right m1 lane, up to its track
    rect m1 [expr {$x + 0.105}] [expr {$yN2 - 0.15}] [expr {$x + 0.67}] [expr {$yN2 + 0.15}]
    rect m1 [expr {$x + 0.105}] [expr {$yP2 + 2.4}] [expr {$x + 0.67}] [expr {$yP2 + 2.7}]
    vwire m1 [expr {$x + 0.6}] [expr {$yN2 - 0.15}] [dict get $yD vm${k}t] 0.14
    v1 [expr {$x + 0.6}] [dict get $yD vm${k}t]
    dict lappend ends vm${k}t [expr {$x + 0.6}]
    # vmKb: PB's drain on the right m3 lane, up to its track and down to the resistor
    v1 [expr {$x + 0.22}] $yPB
    v2 [expr {$x + 0.4}] $yPB
    v2 [expr {$x + 0.4}] [dict get $yD vm${k}b]
    dict lappend ends vm${k}b [expr {$x + 0.4}]
}
# one n-well over both pfet rows
rect nwell [expr {[sx 0] - 1.055}] [expr {$yPB + 2.9}] [expr {[sx 6] + 1.055}] [expr {$yP2 - 3.9}]
# resistors: vmKb at the lower end, vmKi at the upper, centred under the slices; the
# jogs are staggered so that none crosses another lane
set xrc [sx 3]
dev DR sky130_fd_pr__res_high_po_0p35 $xrc $yR 0 l 10 nx 7
foreach k $drv_bits i {0 1 2 3 4 5 6} {
    set xr [expr {$xrc - 2.49 + 0.83 * $i}]
    set x [sx $i]
    set lvl [expr {$i <= 3 ? $i : 6 - $i + 1}]
    # upper end to the vmKi lane
    set yj [expr {$yR + 7.45 + 0.45 * $lvl}]
    vwire m1 $xr [expr {$yR + 6.9}] [expr {$yj + 0.115}] 0.25
    rect m1 [expr {min($xr, $x - 0.6) - 0.07}] [expr {$yj - 0.115}] [expr {max($xr, $x - 0.6) + 0.07}] [expr {$yj + 0.115}]
    vwire m1 [expr {$x - 0.6}] [expr {$yj - 0.115}] [expr {$yP2 - 3.205}] 0.14
    # lower end to the vmKb lane
    set lvl [expr {$i <= 2 ? $i : 6 - $i}]
    set yb [expr {$yR - 6.85 + 0.45 * $lvl}]
    v1 $xr $yb
    hwire m2 [expr {min($xr, $x + 0.4) - 0.16}] [expr {max($xr, $x + 0.4) + 0.16}] $yb 0.28
    v2 [expr {$x + 0.4}] $yb
    vwire m3 [expr {$x + 0.4}] $yb [dict get $yD vm${k}b] 0.33
}
# supplies: vss from the array's lower bar on a spine at the right, vdd on m3 from the
# strip at the top; the rings reach them through li
set drv_sx [expr {$drv_x0 + 11.7}]
set drv_vx [expr {$drv_x0 + 11.75}]
set drv_vy $yP2
rect m1 $xz $ya [expr {$drv_sx + 0.25}] [expr {$ya + 0.4}]
rect m1 [expr {$drv_sx - 0.25}] $ya [expr {$drv_sx + 0.25}] [expr {$yN1 + 0.3}]
set xe [expr {[sx 6] + 0.7}]
foreach y [list $yN1 $yN2] {
    rect li $xe [expr {$y - 0.15}] [expr {$drv_sx + 0.1}] [expr {$y + 0.15}]
    mcon [expr {$drv_sx - 0.1}] $y
}
rect li [expr {$xrc + 3.14}] [expr {$yR - 0.15}] [expr {$drv_sx + 0.1}] [expr {$yR + 0.15}]
mcon [expr {$drv_sx - 0.1}] $yR
foreach y [list $yP2 $yPB] {
    rect li $xe [expr {$y - 0.15}] [expr {$drv_vx + 0.1}] [expr {$y + 0.15}]
    mcon $drv_vx $y
}
vwire m1 $drv_vx $yPB $yP2 0.23
v1 $drv_vx $yP2
v2 $drv_vx $yP2

# ---- PAIRS ----

# halves mirrored about the row centre, so each device has its centroid there
set slots {{} {ip vmn tip} {in vmp tip} {ip vmp tin} {in vmn tin} {qp vmn tqp} {qn vmp tqp}
           {qp vmp tqn} {qn vmn tqn}}
for {set i 0} {$i <= 17} {incr i} {
    set x [expr {$pair_x0 + 1.29 + 2.58 * $i}]
    set s [expr {$i <= 8 ? 1 : -1}]
    if {$i == 0 || $i == 17} {
        set x [expr {$x + $s * 0.5}]
        nfet P$i $x $yp 1 6 1 l 0.15
        mos_dummy $x $yp [expr {-$s}] 6
        continue
    }
    lassign [lindex $slots [expr {$i <= 8 ? $i : 17 - $i}]] g d t
    nfet P$i $x $yp $s 6 3 l 0.15
    set xg [mos_wire $x $yp $s 3 6 0.8]
    gate_riser $xg [expr {$yp + 3.39}] [dict get $yB $g]
    riser [expr {$x + $s * 0.24}] [expr {$yp + 1.5}] [dict get $yB $d]
    riser [expr {$x - $s * 0.24}] [expr {$yp - 1.5}] [dict get $yC $t]
    dict lappend ends $g $xg
    dict lappend ends $d [expr {$x + $s * 0.24}]
    dict lappend ends $t [expr {$x - $s * 0.24}]
}
set pair_x1 [expr {$pair_x0 + 18 * 2.58}]
rect m1 $vss_x1 [expr {$yp - 0.145}] [expr {$pair_x0 + 1.115}] [expr {$yp + 0.145}]

# ---- LOADS ----

# vmp outside, vmn inside, a dummy at each end; drops land on pair risers of their net
set loads {d {} p 20.51 n 25.67 n 27.77 p 32.93 d {}}
set x [expr {$res_x0 + 1.99}]
set j 0
foreach {k xd} $loads {
    dev R$j sky130_fd_pr__res_high_po_2p85 $x $yr 0 l 3.5
    if {$k eq "d"} {
        set s [expr {$j == 0 ? -1 : 1}]
        vwire m1 $x [expr {$yr - 2.5}] [expr {$yr + 2.5}] 0.5
        mcon [expr {$x + $s * 1.99}] $yr
        rect m1 [expr {$x + $s * 1.3}] [expr {$yr - 2.5}] [expr {$x + $s * 2.105}] [expr {$yr + 2.5}]
    } else {
        rect m1 [expr {$x - 1.2}] [expr {$yr + 3.7}] [expr {$x + 1.2}] [expr {$vdd_y + 0.5}]
        v1 $xd [expr {$yr - 2.75}] 0.6
        riser $xd [expr {$yr - 2.75}] [dict get $yB vm$k]
    }
    incr j
    set x [expr {$x + 3.98}]
}
rect m1 $vss_x1 [expr {$yr - 0.145}] [expr {$res_x0 + 0.115}] [expr {$yr + 0.145}]

# ---- WIRES ----

foreach k {6 5 4 3 2 1 0} { dict lappend ends vm$k 3.0 }
dict lappend ends ip 3.0
dict lappend ends in 3.0
dict lappend ends qp 3.0
dict lappend ends qn 3.0
dict lappend ends vmp [expr {$pair_x1 + 0.6}]
dict lappend ends vmn [expr {$pair_x1 + 0.6}]
# gate wires of equal length, between vss shields
set gx [tcl::mathfunc::max {*}[concat {*}[lmap g {ip in qp qn} {dict get $ends $g}]]]
foreach g {ip in qp qn} { dict lappend ends $g $gx }
foreach y $shields {
    hwire m2 1.05 [expr {$pair_x1 + 1.0}] $y 0.3
    v1 1.25 $y
}
foreach {chan wd} {yE 0.4 yD 0.3 yC 0.5 yB 0.3} {
    foreach {net y} [set $chan] {
        set w $wd
        if {$net in {si sq}} { set w 0.5 }
        if {$net in {vmp vmn}} { set w 0.4 }
        set xs [dict get $ends [expr {$chan eq "yE" ? "b$net" : $net}]]
        hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y $w
    }
}

# supplies; the vdd strip carries the loads' 2.9-3.0 mA and the drivers' mean current from
# the pin, so it is 1.4 um wide (2.2 mA/um)
rect m1 $vss_x1 $ya $vss_x2 $yr
rect m1 [expr {$vdd_x - 0.2}] [expr {$vdd_y - 0.5}] [expr {$drv_vx + 0.3}] [expr {$vdd_y + 0.9}]
v1 $drv_vx $vdd_y
v2 $drv_vx $vdd_y
vwire m3 $drv_vx $drv_vy $vdd_y 0.5

# ---- PORTS ----

set idx 1
foreach net {ip in qp qn} {
    pin $net m2 3.0 [dict get $yB $net] $idx
    incr idx
}
foreach net {vmp vmn} {
    pin $net m2 [expr {$pair_x1 + 0.5}] [dict get $yB $net] $idx
    incr idx
}
foreach net {vm6 vm5 vm4 vm3 vm2 vm1 vm0} {
    pin $net m2 3.0 [dict get $yD $net] $idx
    incr idx
}
pin vbn_dac m2 [lindex $xvbn 1] $yvbn $idx
pin vdd m1 [expr {$vdd_x + 1.0}] $vdd_y [incr idx]
pin vss m1 [expr {($vss_x1 + $vss_x2) / 2.0}] [uy 0] [incr idx]

select top cell
file mkdir build/gds
gds write build/gds/vm_core.gds
quit -noprompt
