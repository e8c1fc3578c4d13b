drc off
units internal
snap internal
load vm_core
select top cell

# ---- HELPERS ----

proc u {x} { expr {int(round($x * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}
proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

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

# vias, m1 running vertically and m2 horizontally
proc v1 {x y {h 0.26}} {
    rect m1 [expr {$x - 0.13}] [expr {$y - $h / 2 - 0.03}] [expr {$x + 0.13}] [expr {$y + $h / 2 + 0.03}]
    rect m2 [expr {$x - 0.16}] [expr {$y - $h / 2}] [expr {$x + 0.16}] [expr {$y + $h / 2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $h / 2}] [expr {$x + 0.13}] [expr {$y + $h / 2}]
}
proc v2 {x y {h 0.28}} {
    rect m2 [expr {$x - 0.185}] [expr {$y - $h / 2}] [expr {$x + 0.185}] [expr {$y + $h / 2}]
    rect m3 [expr {$x - 0.165}] [expr {$y - $h / 2 - 0.025}] [expr {$x + 0.165}] [expr {$y + $h / 2 + 0.025}]
    rect via2 [expr {$x - 0.14}] [expr {$y - $h / 2}] [expr {$x + 0.14}] [expr {$y + $h / 2}]
}
proc mcon {x y} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# m3 jumper between m2 wires
proc riser {x y1 y2} {
    v2 $x $y1
    v2 $x $y2
    vwire m3 $x $y1 $y2 0.33
}
# gate strap or pad to an m2 wire
proc gate_riser {x y1 y2 {w 0.17}} {
    vwire m1 $x $y1 $y2 $w
    v1 $x $y2
}

# kit device centred on (cx, cy)
proc dev {name gen cx cy flip args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    if {$flip} { sideways }
    lassign [instance list abutment $name] x1 y1 x2 y2
    set dx [expr {[u $cx] - ($x1 + $x2) / 2}]
    set dy [expr {[u $cy] - ($y1 + $y2) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}
proc nfet {name cx cy s w nf args} {
    dev $name sky130_fd_pr__nfet_01v8 $cx $cy [expr {$s < 0}] w $w nf $nf {*}$args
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
# dummy, every terminal on the guard ring
proc mos_dummy {cx cy s nf w} {
    set xg [gate_loop $cx $cy $s $nf $w]
    set xs [strips $cx $s $nf]
    foreach x $xs {
        rect m1 [expr {$x - 0.115}] [expr {$cy - $w / 2.0 - 0.2}] [expr {$x + 0.115}] [expr {$cy - $w / 2.0}]
    }
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {$cy - $w / 2.0 - 0.39}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] [expr {$cy - $w / 2.0 - 0.16}]
    set xr [expr {$cx + $s * ($nf * 0.24 + 0.57)}]
    mcon $xr $cy
    rect m1 $xg [expr {$cy - 0.145}] [expr {$xr + $s * 0.115}] [expr {$cy + 0.145}]
}

# ---- FLOORPLAN ----

set vss_x1 0.5
set vss_x2 2.0
set vdd_x 2.8

# unit array: 13 x 5 sites at 2.72 x 5.26, core 11 x 3 inside a ring of dummies; each
# bit is point-symmetric about the centre site, which is bit 0
set ux0 4.5
set uy0 3.0
set core {
    {4 3 4 2 4 d 4 3 4 3 4}
    {4 3 4 2 1 0 1 2 4 3 4}
    {4 3 4 3 4 d 4 2 4 3 4}
}
set ncol [expr {[llength [lindex $core 0]] + 2}]
set nrow [expr {[llength $core] + 2}]
set bit_dy {0 1.1 1 0.4 2 -0.3 3 -1.0 4 -1.7}
# bit trunks on code switch sources where they can be, clear of the others
set trunk_x {4 39.3 1 40.37 3 41.18 0 41.99 2 42.78 vbn 44.3}

proc ux {c} { expr {$::ux0 + $c * 2.72} }
proc uy {r} { expr {$::uy0 + $r * 5.26} }

# channel E: bits
set yE [stack [expr {[uy [expr {$nrow - 1}]] + 3.36}] 0.8 {4 3 2 1 0}]
# code switches
set yc [expr {[dict get $yE 0] + 2.6}]
set code_x0 3.5
# channel D: code gates, sides, sign gates
set yD [stack [expr {$yc + 2.7}] 0.6 {vm4 vm4b vm3 vm3b vm2 vm2b vm1 vm1b vm0 vm0b}]
dict set yD sq [expr {[dict get $yD vm0b] + 0.75}]
dict set yD si [expr {[dict get $yD sq] + 0.8}]
dict for {n y} [stack [expr {[dict get $yD si] + 0.75}] 0.6 {vm5 vm5b vm6 vm6b}] { dict set yD $n $y }
# sign switches, inverters on their left
set ys [expr {[dict get $yD vm6b] + 5.4}]
set sign_x0 16.4
set yni [expr {[dict get $yD vm6b] + 1.8}]
set ypi [expr {$yni + 3.2}]
# channel C: tails
set yC [stack [expr {$ys + 5.5}] 0.9 {tqn tqp tin tip}]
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

set first {}
set low {}
for {set r 0} {$r < $nrow} {incr r} {
    set y [uy $r]
    for {set c 0} {$c < $ncol} {incr c} {
        set x [ux $c]
        set k d
        if {$r >= 1 && $r < $nrow - 1 && $c >= 1 && $c < $ncol - 1} {
            set k [lindex $core [expr {$r - 1}] [expr {$c - 1}]]
        }
        nfet U${r}_$c $x $y 1 4 2 l 0.5 botc 0
        foreach dx {-0.79 0.79} {
            rect m1 [expr {$x + $dx - 0.115}] [expr {$y - 2.3}] [expr {$x + $dx + 0.115}] [expr {$y - 2.155}]
        }
        if {$k eq "d"} {
            rect m1 [expr {$x - 0.115}] [expr {$y - 2.3}] [expr {$x + 0.115}] [expr {$y - 2.155}]
            rect m1 [expr {$x - 0.905}] [expr {$y + 1.785}] [expr {$x - 0.625}] [expr {$y + 2.235}]
            rect m1 [expr {$x + 0.625}] [expr {$y + 1.785}] [expr {$x + 0.905}] [expr {$y + 2.235}]
        } else {
            v1 $x [expr {$y + [dict get $bit_dy $k]}]
            if {![dict exists $first $r,$k]} { dict set first $r,$k $x }
            if {![dict exists $low $k]} { dict set low $k [expr {$y + [dict get $bit_dy $k]}] }
        }
    }
    # vss bar
    rect m1 $vss_x1 [expr {$y - 2.525}] [expr {[ux [expr {$ncol - 1}]] + 1.0}] [expr {$y - 2.3}]
    mcon [expr {[ux 0] - 1.36}] $y
}
rect m1 $vss_x1 [expr {[uy 0] - 2.525}] [expr {[ux 0] - 1.1}] [expr {[uy [expr {$nrow - 1}]] + 2.3}]

# gate lines, broken at dummies and joined on m2 to the vbn_dac trunk
set xv [dict get $trunk_x vbn]
for {set r 1} {$r < $nrow - 1} {incr r} {
    set y [uy $r]
    set row [lindex $core [expr {$r - 1}]]
    set gy [expr {$y + 2.12}]
    set start [expr {[ux 1] - 0.625}]
    set vias {}
    for {set c 2} {$c < $ncol} {incr c} {
        if {$c < $ncol - 1 && [lindex $row [expr {$c - 1}]] ne "d"} continue
        set xe [expr {[ux [expr {$c - 1}]] + 1.36}]
        rect m1 $start [expr {$y + 2.005}] [expr {$xe + 0.16}] [expr {$y + 2.235}]
        v1 $xe $gy
        lappend vias $xe
        set start [expr {[ux [expr {$c + 1}]] - 0.625}]
    }
    hwire m2 [expr {[lindex $vias 0] - 0.16}] $xv $gy 0.3
    v2 $xv $gy
    foreach k {0 1 2 3 4} {
        if {![dict exists $first $r,$k]} continue
        set ty [expr {$y + [dict get $bit_dy $k]}]
        set xt [dict get $trunk_x $k]
        hwire m2 [expr {[dict get $first $r,$k] - 0.16}] [expr {$xt + 0.185}] $ty 0.3
        v2 $xt $ty
    }
}
vwire m3 $xv [expr {[uy 1] + 2.12}] [expr {[uy [expr {$nrow - 2}]] + 2.12}] 0.4
foreach k {0 1 2 3 4} {
    set xt [dict get $trunk_x $k]
    v2 $xt [dict get $yE $k]
    vwire m3 $xt [dict get $low $k] [dict get $yE $k] 0.4
}

# ---- CODE SWITCHES ----

# bit 4's I switch is mirrored so that its gate strap and drain riser clear the inverters
set x $code_x0
foreach k {4 3 2 1 0} {
    set nf [expr {1 << $k}]
    set wd [expr {$nf == 1 ? 1.58 : $nf * 0.48 + 1.14}]
    foreach side {i q} {
        set gate vm$k[expr {$side eq "q" ? "b" : ""}]
        set cx [expr {$x + $wd / 2.0}]
        set s [expr {$k == 4 && $side eq "i" ? -1 : 1}]
        nfet C${side}$k $cx $yc $s 2.4 $nf l 0.15
        set xg [mos_wire $cx $yc $s $nf 2.4 0.5]
        set xd [expr {$k == 4 && $side eq "i" ? 8.56 : $cx}]
        set xs $cx
        if {$nf == 1} {
            set xd [expr {$cx + 0.22}]
            set xs [expr {$cx - 0.22}]
            gate_riser $xg [expr {$yc + 1.36}] [dict get $yD $gate] 0.29
            rect m1 [expr {$cx - 0.145}] [expr {$yc - 1.66}] [expr {$cx + 0.145}] [expr {$yc - 1.36}]
        } else {
            gate_riser $xg [expr {$yc + 1.59}] [dict get $yD $gate]
        }
        riser $xd [expr {$yc + 0.6}] [dict get $yD s$side]
        riser $xs [expr {$yc - 0.6}] [dict get $yE $k]
        dict lappend ends s$side $xd
        dict lappend ends b$k $xs
        dict lappend ends $gate $xg
        set x [expr {$x + $wd}]
    }
}
mcon $code_x0 [expr {$yc - 1.985}]
rect m1 $vss_x1 [expr {$yc - 2.13}] [expr {$code_x0 + 0.115}] [expr {$yc - 1.84}]
foreach k {0 1 2 3 4} { dict lappend ends b$k [dict get $trunk_x $k] }

# ---- INVERTERS ----

set inv_x0 3.6
for {set k 0} {$k <= 6} {incr k} {
    set x [expr {$inv_x0 + 0.79 + 1.58 * $k}]
    nfet IN$k $x $yni 1 0.42 1 l 0.15
    dev IP$k sky130_fd_pr__pfet_01v8 $x $ypi 0 w 0.84 nf 1 l 0.15
    # sources into the guard rings
    rect li [expr {$x - 0.875}] [expr {$yni - 0.085}] [expr {$x - 0.135}] [expr {$yni + 0.085}]
    rect li [expr {$x - 0.875}] [expr {$ypi - 0.085}] [expr {$x - 0.135}] [expr {$ypi + 0.085}]
    # gates
    rect m1 [expr {$x - 0.145}] [expr {$yni + 0.37}] [expr {$x + 0.145}] [expr {$ypi - 0.625}]
    rect m1 [expr {$x - 0.145}] [expr {$ypi + 0.625}] [expr {$x + 0.145}] [expr {$ypi + 0.925}]
    gate_riser $x [expr {$yni - 0.37}] [dict get $yD vm$k] 0.29
    # drains
    v1 [expr {$x + 0.22}] $yni
    v1 [expr {$x + 0.22}] $ypi
    vwire m2 [expr {$x + 0.22}] $yni $ypi 0.26
    riser [expr {$x + 0.22}] $yni [dict get $yD vm${k}b]
    dict lappend ends vm$k $x 3.0
    dict lappend ends vm${k}b [expr {$x + 0.22}]
}
set inv_x1 [expr {$inv_x0 + 7 * 1.58}]
mcon $inv_x0 $yni
rect m1 $vss_x1 [expr {$yni - 0.145}] [expr {$inv_x0 + 0.115}] [expr {$yni + 0.145}]
mcon $inv_x0 $ypi
rect m1 [expr {$vdd_x - 0.13}] [expr {$ypi - 0.145}] [expr {$inv_x0 + 0.115}] [expr {$ypi + 0.145}]
# sign switch guard ring to vss through the inverters' ring
rect li $inv_x1 [expr {$yni - 0.1}] $sign_x0 [expr {$yni + 0.1}]

# ---- SIGN SWITCHES ----

# drain riser on a pair source drop of its own tail, source drop clear of the code drains
set sign {qp 5b tqp sq {20.03 18.89} qn 5 tqn sq {22.61 25.0} in 6 tin si {29.5 27.5} ip 6b tip si {32.6 32.63}}
set x [expr {$sign_x0 + 2.49}]
foreach {name g t src rx} $sign {
    nfet S$name $x $ys 1 8 8 l 0.15
    set xg [mos_wire $x $ys 1 8 8 1.0]
    gate_riser $xg [expr {$ys - 4.39}] [dict get $yD vm$g]
    riser [lindex $rx 0] [expr {$ys + 2.0}] [dict get $yC $t]
    riser [lindex $rx 1] [expr {$ys - 2.0}] [dict get $yD $src]
    dict lappend ends vm$g $xg
    dict lappend ends $src [lindex $rx 1]
    set x [expr {$x + 4.98}]
}

# ---- PAIRS ----

# halves mirrored about the row centre, so each device has its centroid there
set slots {{} {ip vmn tip} {in vmp tip} {ip vmp tin} {in vmn tin} {qp vmn tqp} {qn vmp tqp}
           {qp vmp tqn} {qn vmn tqn}}
for {set i 0} {$i <= 17} {incr i} {
    set x [expr {$pair_x0 + 1.29 + 2.58 * $i}]
    set s [expr {$i <= 8 ? 1 : -1}]
    if {$i == 0 || $i == 17} {
        set s [expr {-$s}]
        nfet P$i $x $yp $s 6 3 l 0.15
        mos_dummy $x $yp $s 3 6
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
rect m1 $vss_x1 [expr {$yp - 0.145}] [expr {$pair_x0 + 0.115}] [expr {$yp + 0.145}]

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

# supplies
rect m1 $vss_x1 [expr {[uy 0] - 2.525}] $vss_x2 $yr
rect m1 [expr {$vdd_x - 0.2}] [expr {$vdd_y - 0.5}] [expr {$res_x0 + 5 * 3.98 - 0.79}] [expr {$vdd_y + 0.5}]
foreach y [list $ypi $vdd_y] {
    v1 $vdd_x $y
    v2 $vdd_x $y
}
vwire m3 $vdd_x $ypi $vdd_y 0.4

# ---- PORTS ----

proc pin {name layer x y idx} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    port make $idx
}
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
pin vbn_dac m3 $xv [expr {[uy [expr {$nrow - 2}]] + 2.12}] $idx
pin vdd m1 [expr {$vdd_x + 1.0}] $vdd_y [incr idx]
pin vss m1 [expr {($vss_x1 + $vss_x2) / 2.0}] [uy 0] [incr idx]

select top cell
file mkdir build/gds
gds write build/gds/vm_core.gds
quit -noprompt
