drc off
units internal
snap internal
load driver
select top cell

source [file join [file dirname [info script]] shapes.tcl]

# ---- HELPERS ----

# The kit contacts finger j of an l=0.15 device on top when j is odd, below when even.
# A pair is one device of 4h fingers, halves A B B A, even strips the common source;
# gate straps at pad level go to an inner m2 ring (A) and an outer one (B); drain bars
# over the device at +2.3 (A) and -2.3 (B), the source bar between them. Its drains
# leave upwards on m3 at cx -/+ dx, its source downwards at cx. Returns the gate rings'
# x offsets and their top and bottom y.
proc pair {p cx cy h w dx ws wd} {
    set nf [expr {4 * $h}]
    nfet $p $cx $cy 1 $w $nf l 0.15 guard 0
    set hw [expr {$w / 2.0}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$cx + ($i - 2 * $h) * 0.48}] }
    # end dummies, strips and gate tied at the bottom to the tap ring
    set xd [expr {0.96 * $h + 0.79}]
    set xr [expr {0.96 * $h + 1.58}]
    set yr [expr {$hw + 0.785}]
    set yt [expr {$cy - $hw - 0.275}]
    foreach s {-1 1} k {0 1} {
        set x [expr {$cx + $s * $xd}]
        nfet ${p}D$k $x [expr {$cy - 0.155}] 1 $w 1 l 0.15 guard 0 topc 0
        rect m1 [expr {$x - 0.335}] [expr {$cy - $hw - 0.39}] [expr {$x + 0.335}] [expr {$cy - $hw}]
        rect m1 $x [expr {$yt - 0.115}] [expr {$cx + $s * $xr}] [expr {$yt + 0.115}]
        mcon [expr {$cx + $s * $xr}] $yt
    }
    ptap_ring [expr {$cx - $xr}] [expr {$cy - $yr}] [expr {$cx + $xr}] [expr {$cy + $yr}]
    # drain and source bars
    set bars [list [expr {$cy + 2.3}] 0.5 1 [expr {$cy - 2.3}] 0.5 3 $cy 0.7 0]
    foreach {y hv sel} $bars {
        for {set i 0} {$i <= $nf} {incr i} {
            set keep 0
            if {$sel == 0} { set keep [expr {$i % 2 == 0}] }
            if {$sel == 1} { set keep [expr {$i % 2 == 1 && ($i < $h || $i > 3 * $h)}] }
            if {$sel == 3} { set keep [expr {$i % 2 == 1 && $i > $h && $i < 3 * $h}] }
            if {$keep} {
                set x [lindex $xs $i]
                vias via1 [expr {$x - 0.13}] [expr {$y - $hv}] [expr {$x + 0.13}] [expr {$y + $hv}]
            }
        }
        rect m2 [expr {[lindex $xs 0] - 0.175}] [expr {$y - $hv - 0.1}] \
            [expr {[lindex $xs end] + 0.175}] [expr {$y + $hv + 0.1}]
    }
    # gate straps: A's pads to the inner ring, B's to the outer one, both sides
    set xga [expr {0.96 * $h + 2.1}]
    set xgb [expr {$xga + $::rg}]
    foreach side {1 -1} par {1 0} {
        set yp [expr {$cy + $side * ($hw + 0.275)}]
        set yga [expr {$cy + $side * ($hw + 0.84)}]
        set ygb [expr {$cy + $side * ($hw + 0.89 + $::rg)}]
        foreach {g j0 j1} [list A 0 $h B $h [expr {3 * $h}] A [expr {3 * $h}] $nf] {
            set lo 1e9
            set hi -1e9
            for {set j $j0} {$j < $j1} {incr j} {
                if {$j % 2 != $par} { continue }
                set x [expr {$cx + ($j + 0.5 - 2 * $h) * 0.48}]
                set lo [expr {min($lo, $x)}]
                set hi [expr {max($hi, $x)}]
            }
            rect m1 [expr {$lo - 0.145}] [expr {$yp - 0.115}] [expr {$hi + 0.145}] [expr {$yp + 0.115}]
            set xj [expr {($lo + $hi) / 2.0}]
            set yv [expr {$g eq "A" ? $yga : $ygb}]
            vwire m1 $xj $yp $yv 0.23
            vias via1 [expr {$xj - 0.13}] [expr {$yv - 0.13}] [expr {$xj + 0.13}] [expr {$yv + 0.13}]
        }
        hwire m2 [expr {$cx - $xga - 0.15}] [expr {$cx + $xga + 0.15}] $yga 0.3
        hwire m2 [expr {$cx - $xgb - 0.15}] [expr {$cx + $xgb + 0.15}] $ygb 0.3
    }
    set ya [expr {$hw + 0.84}]
    set yb [expr {$hw + 0.89 + $::rg}]
    foreach s {-1 1} {
        vwire m2 [expr {$cx + $s * $xga}] [expr {$cy - $ya}] [expr {$cy + $ya}] 0.3
        vwire m2 [expr {$cx + $s * $xgb}] [expr {$cy - $yb}] [expr {$cy + $yb}] 0.3
    }
    # exits: via2 arrays on the bars
    set g 0.045
    foreach {x y hv wx} [list [expr {$cx - $dx}] [expr {$cy + 2.3}] 0.55 $wd [expr {$cx + $dx}] [expr {$cy - 2.3}] 0.55 $wd \
            $cx $cy 0.75 $ws] {
        vias via2 [expr {$x - $wx / 2.0 + $g}] [expr {$y - $hv}] [expr {$x + $wx / 2.0 - $g}] [expr {$y + $hv}]
    }
    return [list $xga $xgb [expr {$cy + $ya}] [expr {$cy + $yb}] [expr {$cy - $ya}] [expr {$cy - $yb}]]
}

# Loads: dummy, A, B, dummy in one generator array; a dummy's heads are joined and tied
# to the ring. Top heads run up into the vdd rail on m1. Returns the lower heads' centre.
proc loads {name cx cy l} {
    dev $name sky130_fd_pr__res_high_po_5p73 $cx $cy 0 l $l nx 4
    set h0 [expr {$l / 2.0 - 0.025}]
    set h1 [expr {$h0 + 2.045}]
    foreach k {0 1 2 3} {
        set x [expr {$cx + ($k - 1.5) * 6.21}]
        if {$k == 0 || $k == 3} {
            set s [expr {$k == 0 ? -1 : 1}]
            rect m1 [expr {$x - 1.0}] [expr {$cy - $h1}] [expr {$x + 1.0}] [expr {$cy + $h1}]
            rect m1 [expr {$x + $s * 2.5}] [expr {$cy - 0.145}] [expr {$cx + $s * 12.745}] [expr {$cy + 0.145}]
            rect m1 [expr {$x + $s * 2.5}] [expr {$cy - $h1}] [expr {$x + $s * 2.845}] [expr {$cy + $h1}]
            mcon [expr {$cx + $s * 12.745}] $cy
        } else {
            rect m1 [expr {$x - 2.845}] [expr {$cy + $h0}] [expr {$x + 2.845}] $::vdd_y0
        }
    }
    return [expr {$cy - ($h0 + $h1) / 2.0}]
}

# ring tie: mcon on the ring, m1 to a vss line
proc tie {x y0 y1} {
    mcon $x $y0
    vwire m1 $x $y0 $y1 0.23
}

# ---- FLOORPLAN ----

# Bottom band, under the tail bypass: the code inverters, the switches, the stage-1
# array and the stage-2 tail turned along x, over a vss rail. Upper band: stage 1 at
# the left edge (vmp, vmn), stage 2 over the middle of its tail, rf_outp and rf_outn to
# the right edge, the loads under a vdd rail.
set W 96.0
set rail_x0 16.2
set rail_y 3.6
set vdd_y0 68.0
set vdd_y1 72.0
# stage-1 array: leg a at ac, diffusions 5.2 .. 29.2
set ac 28.0
set ay 17.2
# switches: diffusions up to 32.0
set sw_x0 6.93
set sw_top 32.0
# bars over the switches and the array
set bar {td 28.0 tl 26.5 xc 25.2 xb 23.9 xa 22.6}
# gate lines below the switches
set gl {drv2 4.3 drv2b 4.8 drv1 5.3 drv1b 5.8 drv0 6.3 drv0b 6.8}
# stage-2 tail: diffusion centre tx, fingers along x; lower half, reference, upper half
set tx 68.5
set yL 9.67
set yR 15.36
set yU 21.05
set coll_y0 27.0
set coll_y1 33.0
# tail bypass units, tl bar above them
set cap_y 18.8
set tlb_y0 34.4
set tlb_y1 35.9
# upper band
set rg 1.2
set ax1 15.0
set ax2 $tx
set yp 48.2
set ydump 38.8
set yrc 46.0
set ycn 56.0
set yr 63.8
set vss_lo 37.0
set vss_hi 54.6
set vmp_y 49.0
set vmn_y 47.4
set s1p_y 58.1
set s1n_y 60.5
set op_y 56.6
set on_y 58.2

# ---- SUPPLY RAILS ----

# vss along the bottom on m1 and m2, from the pins' corner to the right edge, over the
# m3 sheet of the tail bypass; vdd along the top on m1, m2 and m3
foreach l {m1 m2} { rect $l $rail_x0 0 $W $rail_y }
vias via1 [expr {$rail_x0 + 0.2}] 0.3 [expr {$W - 0.2}] [expr {$rail_y - 0.3}]
vias via2 [expr {$rail_x0 + 0.2}] 0.3 [expr {$W - 0.2}] [expr {$rail_y - 0.3}]
foreach l {m1 m2 m3} { rect $l 0 $vdd_y0 $W $vdd_y1 }
vias via1 0.3 [expr {$vdd_y0 + 0.3}] [expr {$W - 0.3}] [expr {$vdd_y1 - 0.3}]
vias via2 0.3 [expr {$vdd_y0 + 0.3}] [expr {$W - 0.3}] [expr {$vdd_y1 - 0.3}]

# ---- STAGE-1 ARRAY ----

# 28 fingers of 24/0.5 in three diffusions. Left: the reference XRD1 at the outer end,
# then base, c, b; centre: leg a alone; right: b, c, base. Each leg is symmetric about
# leg a. Drains go to m2 bars, sources down to the vss rail on m1, gates to a strap on top.
set xL [expr {$ac - 6.495}]
set xR [expr {$ac + 6.1}]
set ay_top [expr {$ay + 12.0}]
set ay_bot [expr {$ay - 12.0}]
dev TL sky130_fd_pr__nfet_01v8 $xL [expr {$ay + 0.155}] 0 w 24 l 0.5 nf 14 guard 0 botc 0
dev TA sky130_fd_pr__nfet_01v8 $ac [expr {$ay + 0.155}] 0 w 24 l 0.5 nf 1 guard 0 botc 0
dev TR sky130_fd_pr__nfet_01v8 $xR [expr {$ay + 0.155}] 0 w 24 l 0.5 nf 13 guard 0 botc 0
# strips: x and net
set astrips {}
for {set i 0} {$i <= 14} {incr i} {
    set n [expr {$i % 2 ? "vss" : ($i == 0 ? "ref" : ($i == 14 ? "xb" : ($i == 12 ? "xc" : "tl")))}]
    lappend astrips [expr {$xL + ($i - 7) * 0.79}] $n
}
lappend astrips [expr {$ac - 0.395}] vss [expr {$ac + 0.395}] xa
for {set i 0} {$i <= 13} {incr i} {
    set n [expr {$i % 2 ? "vss" : ($i == 0 ? "xb" : ($i == 2 ? "xc" : "tl"))}]
    lappend astrips [expr {$xR + ($i - 6.5) * 0.79}] $n
}
# pads on top
set apads {}
for {set f 0} {$f < 14} {incr f} { lappend apads [expr {$xL + ($f - 6.5) * 0.79}] }
lappend apads $ac
for {set f 0} {$f < 13} {incr f} { lappend apads [expr {$xR + ($f - 6) * 0.79}] }
set ring_w [expr {$xL - 7 * 0.79 - 0.57}]
set ring_e [expr {$xR + 6.5 * 0.79 + 0.57}]
ptap_ring $ring_w [expr {$ay_bot - 0.425}] $ring_e [expr {$ay_top + 0.785}]
set ends {}
foreach {x n} $astrips {
    if {$n eq "vss"} {
        # into the rail, and the ring tied where the strip crosses it
        rect m1 [expr {$x - 0.115}] [expr {$rail_y - 0.1}] [expr {$x + 0.115}] $ay_bot
        mcon $x [expr {$ay_bot - 0.425}]
    } elseif {$n eq "ref"} {
        # diode: the drain strip joins the gate strap
        rect m1 [expr {$x - 0.115}] $ay_top [expr {$x + 0.115}] [expr {$ay_top + 0.39}]
    } else {
        set y [dict get $bar $n]
        set hv [expr {$n eq "tl" ? 0.6 : 0.3}]
        vias via1 [expr {$x - 0.13}] [expr {$y - $hv}] [expr {$x + 0.13}] [expr {$y + $hv}]
        dict lappend ends $n $x
    }
}
# gate strap, reaching west to vbn_d1
set vbn1_x 14.9
rect m1 [expr {$vbn1_x - 0.15}] [expr {$ay_top + 0.16}] [expr {[lindex $apads end] + 0.23}] [expr {$ay_top + 0.39}]

# ---- SWITCHES ----

# one finger each, pads below; left strip the drain (tl or td), right strip the leg
set sws {MSc0a td xc drv2b 24 MSc1a tl xc drv2 24 MSb0 td xb drv1b 24 MSb1 tl xb drv1 24
         MSa0 td xa drv0b 12 MSa1 tl xa drv0 12 MSc1b tl xc drv2 24 MSc0b td xc drv2b 24}
set k 0
foreach {name d s g w} $sws {
    set x [expr {$sw_x0 + 1.01 * $k}]
    set yc [expr {$sw_top - $w / 2.0}]
    nfet $name $x [expr {$yc - 0.155}] 1 $w 1 l 0.15 guard 0 topc 0
    foreach xs [list [expr {$x - 0.22}] [expr {$x + 0.22}]] n [list $d $s] {
        set y [dict get $bar $n]
        set hv [expr {$n eq "tl" ? 0.6 : 0.3}]
        vias via1 [expr {$xs - 0.13}] [expr {$y - $hv}] [expr {$xs + 0.13}] [expr {$y + $hv}]
        dict lappend ends $n $xs
    }
    # gate pad down to its line
    set yg [dict get $gl $g]
    set ypad [expr {$sw_top - $w - 0.16}]
    rect m1 [expr {$x - 0.145}] [expr {$yg - 0.2}] [expr {$x + 0.145}] $ypad
    vias via1 [expr {$x - 0.13}] [expr {$yg - 0.13}] [expr {$x + 0.13}] [expr {$yg + 0.13}]
    dict lappend ends $g $x
    incr k
}
set sw_x1 [expr {$sw_x0 + 7 * 1.01}]
ptap_ring [expr {$sw_x0 - 0.79}] [expr {$sw_top - 24.785}] [expr {$sw_x1 + 0.79}] [expr {$sw_top + 0.425}]

# ---- CODE INVERTERS ----

# one slice a bit at the kit's ring pitch, nfet below pfet, one n-well over the pfets;
# the pin comes up to the gate, the output on a lane at +0.6
set inv_x0 1.3
set yIN 9.0
set yIP 12.165
foreach b {2 1 0} i {0 1 2} {
    set x [expr {$inv_x0 + 1.58 * $i}]
    dev IP$b sky130_fd_pr__pfet_01v8 $x $yIP 0 w 1 nf 1 l 0.15
    dev IN$b sky130_fd_pr__nfet_01v8 $x $yIN 0 w 0.5 nf 1 l 0.15
    foreach y [list $yIP $yIN] {
        rect li [expr {$x - 0.875}] [expr {$y - 0.085}] [expr {$x - 0.135}] [expr {$y + 0.085}]
        rect m1 [expr {$x + 0.105}] [expr {$y - 0.15}] [expr {$x + 0.67}] [expr {$y + 0.15}]
    }
    # the pfet's unused upper pad grown to the minimum m1 area
    rect m1 [expr {$x - 0.145}] [expr {$yIP + 0.705}] [expr {$x + 0.145}] [expr {$yIP + 1.0}]
    # gate: between the devices, and from the nfet's lower pad down to the pin
    rect m1 [expr {$x - 0.145}] [expr {$yIN + 0.41}] [expr {$x + 0.145}] [expr {$yIP - 0.705}]
    rect m1 [expr {$x - 0.145}] 0.8 [expr {$x + 0.145}] [expr {$yIN - 0.41}]
    vias via1 [expr {$x - 0.13}] 0.87 [expr {$x + 0.13}] 1.13
    rect m2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] 1.2
    set yg [dict get $gl drv$b]
    vias via1 [expr {$x - 0.13}] [expr {$yg - 0.13}] [expr {$x + 0.13}] [expr {$yg + 0.13}]
    dict lappend ends drv$b $x
    # output lane
    set xo [expr {$x + 0.6}]
    set yg [dict get $gl drv${b}b]
    vwire m1 $xo [expr {$yg - 0.2}] [expr {$yIP + 0.15}] 0.14
    rect m1 [expr {$xo - 0.13}] [expr {$yg - 0.2}] [expr {$xo + 0.13}] [expr {$yg + 0.2}]
    vias via1 [expr {$xo - 0.13}] [expr {$yg - 0.13}] [expr {$xo + 0.13}] [expr {$yg + 0.13}]
    dict lappend ends drv${b}b $xo
}
set inv_x1 [expr {$inv_x0 + 3.16}]
rect nwell [expr {$inv_x0 - 1.055}] [expr {$yIP - 1.595}] [expr {$inv_x1 + 1.055}] [expr {$yIP + 1.595}]
# nfet rings to the switches' ring on li
rect li [expr {$inv_x1 + 0.7}] [expr {$yIN - 0.15}] [expr {$sw_x0 - 0.7}] [expr {$yIN + 0.15}]

# ---- STAGE-2 TAIL ----

# 31 fingers of 48/0.35 along x in three diffusions, the reference XRD2 alone at the
# centre. Lower half: even strips vss; upper half: even strips t2; the reference's
# lower strip is its drain. Alternate m2 straps tie the strips to the vss rail below
# and to the t2 collector above; the gates meet on a strap at the west end.
set txw [expr {$tx - 24.0}]
set txe [expr {$tx + 24.0}]
dev TT0 sky130_fd_pr__nfet_01v8 [expr {$tx - 0.155}] $yL 2 w 48 l 0.35 nf 15 guard 0 topc 0
dev TTR sky130_fd_pr__nfet_01v8 [expr {$tx - 0.155}] $yR 2 w 48 l 0.35 nf 1 guard 0 topc 0
dev TT1 sky130_fd_pr__nfet_01v8 [expr {$tx - 0.155}] $yU 2 w 48 l 0.35 nf 15 guard 0 topc 0
set tstrips {}
for {set i 0} {$i <= 15} {incr i} {
    lappend tstrips [expr {$yL + ($i - 7.5) * 0.64}] [expr {$i % 2 ? "t2" : "vss"}]
}
lappend tstrips [expr {$yR - 0.32}] ref [expr {$yR + 0.32}] vss
for {set i 0} {$i <= 15} {incr i} {
    lappend tstrips [expr {$yU + ($i - 7.5) * 0.64}] [expr {$i % 2 ? "vss" : "t2"}]
}
set t_lo [expr {$yL - 4.945 - 0.425}]
set t_hi [expr {$yU + 4.945 + 0.425}]
ptap_ring [expr {$txw - 0.785}] $t_lo [expr {$txe + 0.425}] $t_hi
set sx {}
for {set k 0} {$k < 16} {incr k} { lappend sx [expr {$txw + 1.5 + 3.0 * $k}] }
foreach x $sx k [lsearch -all $sx *] {
    set n [expr {$k % 2 ? "t2" : "vss"}]
    set ylo 1e9
    set yhi -1e9
    foreach {y sn} $tstrips {
        if {$sn ne $n} { continue }
        vias via1 [expr {$x - 0.4}] [expr {$y - 0.13}] [expr {$x + 0.4}] [expr {$y + 0.13}]
        set ylo [expr {min($ylo, $y)}]
        set yhi [expr {max($yhi, $y)}]
    }
    if {$n eq "vss"} {
        vwire m2 $x 0.2 [expr {$yhi + 0.2}] 1.0
        vias mcon [expr {$x - 0.3}] [expr {$t_lo - 0.085}] [expr {$x + 0.3}] [expr {$t_lo + 0.085}]
        vias via1 [expr {$x - 0.3}] [expr {$t_lo - 0.13}] [expr {$x + 0.3}] [expr {$t_lo + 0.13}]
    } else {
        vwire m2 $x [expr {$ylo - 0.2}] $coll_y1 1.0
    }
}
rect m2 [expr {[lindex $sx 1] - 0.5}] $coll_y0 [expr {[lindex $sx end] + 0.5}] $coll_y1
# gate strap, the reference's drain joined to it; vbn_d2 lands beside the reference, so
# its current flows along no part of the strap
set tgx [expr {$txw - 0.275}]
set vbn2_y 4.1
set vbn2_x [expr {$txw - 0.65}]
rect m1 [expr {$txw - 0.39}] [expr {$yL - 7 * 0.64 - 0.23}] [expr {$txw - 0.16}] [expr {$yU + 7 * 0.64 + 0.23}]
rect m1 [expr {$txw - 0.16}] [expr {$yR - 0.435}] [expr {$txw + 0.1}] [expr {$yR - 0.205}]
rect m1 [expr {$vbn2_x - 0.175}] [expr {$yR - 0.495}] [expr {$txw - 0.16}] [expr {$yR - 0.145}]

# ---- TAIL BYPASS ----

# three 28.8 um units, top plates on tabs up to the tl bar on m4. The kit places a
# unit by its capacitor area; its m3 plate reaches 0.2 um past it and 1.66 um on one
# side, where its m4 strip to the plate lies. Other m3 must keep 1.34 um from a
# capacitor area unless it surrounds it (capm.11), so the bottom plates and the rail
# are one m3 sheet; the wide sides of the outer units face west, and the strips of the
# middle and east units keep 0.32 um apart.
foreach k {0 1 2} x {18.46 48.8 81.2} {
    dev CT$k sky130_fd_pr__cap_mim_m3_1 $x $cap_y [expr {$k != 1}] w 28.8 l 28.8
    rect m4 [expr {$x - 13.0}] [expr {$cap_y + 14.0}] [expr {$x + 13.0}] [expr {$tlb_y0 + 0.1}]
}
rect m3 2.4 0 $W [expr {$cap_y + 14.6}]
rect m4 2.0 $tlb_y0 94.0 $tlb_y1

# ---- PAIRS ----

# stage 1: XM1A (A, vmp, s1n) and XM1B (B, vmn, s1p), eight 7.25 um fingers each;
# stage 2: XM2A (A, s1p, rf_outn) and XM2B (B, s1n, rf_outp), twelve 7.3 um fingers each
set g1 [pair M1 $ax1 $yp 4 7.25 1.4 1.2 0.8]
set g2 [pair M2 $ax2 $yp 6 7.3 2.2 2.0 1.6]
lassign $g1 xga1 xgb1 ygat1 ygbt1 ygab1 ygbb1
lassign $g2 xga2 xgb2 ygat2 ygbt2 ygab2 ygbb2

# ---- LOADS ----

set yh1 [loads R1 $ax1 $yr 2.24]
set yh2 [loads R2 $ax2 $yr 1.14]

# ---- DUMP PAIR ----

# XMDA and XMDB as one two-finger device turned along x: strips s1n, td, s1p from the
# top; finger 0's gate pad at the west end, finger 1's at the east end
dev MD sky130_fd_pr__nfet_01v8 $ax1 $ydump 2 w 20 l 0.15 nf 2 guard 0
set dw [expr {$ax1 - 10.0}]
set de [expr {$ax1 + 10.0}]
ptap_ring [expr {$dw - 0.785}] [expr {$ydump - 1.05}] [expr {$de + 0.785}] [expr {$ydump + 1.05}]
# td leaves the middle of its strip, so each half of the strip carries half the dump
# current, and runs down on m2 to the switches' td bar
set td_x $ax1
vias via1 [expr {$td_x - 0.8}] [expr {$ydump - 0.13}] [expr {$td_x + 0.8}] [expr {$ydump + 0.13}]
vwire m2 $td_x [dict get $bar td] [expr {$ydump + 0.2}] 0.5
dict lappend ends td $td_x
# vci over the dump pair on m2, from the west pad to the east pad
set vci_y 40.4
foreach x [list [expr {$dw - 0.275}] [expr {$de + 0.275}]] yg [list [expr {$ydump + 0.24}] [expr {$ydump - 0.24}]] {
    rect m1 [expr {$x - 0.115}] [expr {$yg - 0.145}] [expr {$x + 0.115}] [expr {$vci_y + 0.2}]
    vias via1 [expr {$x - 0.13}] [expr {$vci_y - 0.13}] [expr {$x + 0.13}] [expr {$vci_y + 0.13}]
}
hwire m2 [expr {$dw - 0.45}] [expr {$de + 0.45}] $vci_y 0.3

# ---- COMMON-MODE RESISTORS ----

# XRCA (vmp) and XRCB (vmn), 0.35 x 10, upright at the left edge; the lower heads are vci
set xrc 2.0
dev RC sky130_fd_pr__res_high_po_0p35 $xrc $yrc 0 l 10 nx 2
foreach x [list [expr {$xrc - 0.415}] [expr {$xrc + 0.415}]] y [list $vmp_y $vmn_y] {
    rect m1 [expr {$x - 0.125}] $y [expr {$x + 0.125}] [expr {$yrc + 5.0}]
    vias via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
rect m1 [expr {$xrc - 0.54}] [expr {$yrc - 5.5}] [expr {$xrc + 0.54}] [expr {$yrc - 5.0}]
rect m1 [expr {$xrc - 0.54}] [expr {$vci_y - 0.2}] [expr {$dw - 0.16}] [expr {$vci_y + 0.2}]
rect m1 [expr {$xrc - 0.54}] [expr {$vci_y - 0.2}] [expr {$xrc + 0.54}] [expr {$yrc - 5.0}]

# ---- NEUTRALISATION ----

# XCNA (s1n over vmn) left of stage 1's axis, XCNB (s1p over vmp) its mirror image;
# top plates face the axis and meet the drain risers on m4, bottom plates drop to the
# gate rings on m3
set dcn 4.5
dev CNA sky130_fd_pr__cap_mim_m3_1 [expr {$ax1 - $dcn}] $ycn 1 w 2.5 l 2.5
dev CNB sky130_fd_pr__cap_mim_m3_1 [expr {$ax1 + $dcn}] $ycn 0 w 2.5 l 2.5
foreach s {-1 1} net {s1n s1p} yb [list $ygbt1 $ygat1] {
    set xc [expr {$ax1 + $s * $dcn}]
    set xr [expr {$ax1 + $s * 1.4}]
    rect m4 [expr {$xc - $s * 0.3}] [expr {$ycn - 0.5}] $xr [expr {$ycn + 0.5}]
    vias via3 [expr {$xr - 0.25}] [expr {$ycn - 0.35}] [expr {$xr + 0.25}] [expr {$ycn + 0.35}]
    set xt [expr {$xc + $s * 0.5}]
    vwire m3 $xt $yb [expr {$ycn - 1.0}] 0.4
    vias via2 [expr {$xt - 0.14}] [expr {$yb - 0.14}] [expr {$xt + 0.14}] [expr {$yb + 0.14}]
}

# ---- RISERS ----

# stage-1 drains: from the dump pair's strips up to the load heads, through the pair's
# bars and the neutralisation taps; stage-1 source down to the tl bar
foreach s {-1 1} net {s1n s1p} yd [list [expr {$ydump + 0.48}] [expr {$ydump - 0.48}]] yb [list [expr {$yp + 2.3}] [expr {$yp - 2.3}]] {
    set x [expr {$ax1 + $s * 1.4}]
    vwire m3 $x [expr {$yd - 0.3}] [expr {$yh1 + 0.9}] 0.8
    vias via1 [expr {$x - 0.4}] [expr {$yd - 0.13}] [expr {$x + 0.4}] [expr {$yd + 0.13}]
    vias via2 [expr {$x - 0.355}] [expr {$yd - 0.14}] [expr {$x + 0.355}] [expr {$yd + 0.14}]
    vias via2 [expr {$x - 0.355}] [expr {$yh1 - 0.9}] [expr {$x + 0.355}] [expr {$yh1 + 0.9}]
    vias via1 [expr {$x - 0.355}] [expr {$yh1 - 0.9}] [expr {$x + 0.355}] [expr {$yh1 + 0.9}]
}
# stage-2 drains up to the loads
foreach s {-1 1} {
    set x [expr {$ax2 + $s * 2.2}]
    set y0 [expr {$yp - $s * 2.3}]
    vwire m3 $x [expr {$y0 - 0.6}] [expr {$yh2 + 0.9}] 1.6
    vias via2 [expr {$x - 0.755}] [expr {$yh2 - 0.9}] [expr {$x + 0.755}] [expr {$yh2 + 0.9}]
    vias via1 [expr {$x - 0.755}] [expr {$yh2 - 0.9}] [expr {$x + 0.755}] [expr {$yh2 + 0.9}]
}
# tails: stage 1 on m3 down to the tl bar (m4) and, east of td, on m2 into the tl bar
# over the array; stage 2 on m3 down to the boundary and on m2 into the t2 collector.
# m3 keeps 1.2 um above the bypass sheet.
set tl_x [expr {$ax1 + 2.5}]
vwire m3 $ax1 [expr {$tlb_y0 + 0.3}] [expr {$yp + 0.8}] 1.2
rect m3 [expr {$ax1 - 0.6}] [expr {$tlb_y0 + 0.3}] [expr {$tl_x + 0.8}] [expr {$tlb_y1 + 0.15}]
vias via3 [expr {$ax1 - 0.5}] [expr {$tlb_y0 + 0.4}] [expr {$ax1 + 0.5}] [expr {$tlb_y1 - 0.1}]
vias via2 [expr {$tl_x - 0.75}] [expr {$tlb_y0 + 0.4}] [expr {$tl_x + 0.75}] [expr {$tlb_y1 + 0.1}]
vwire m2 $tl_x [dict get $bar tl] [expr {$tlb_y1 - 0.05}] 1.6
dict lappend ends tl $tl_x
vwire m3 $ax2 [expr {$tlb_y0 + 0.3}] [expr {$yp + 0.8}] 2.0
rect m3 [expr {$ax2 - 2.0}] [expr {$tlb_y0 + 0.3}] [expr {$ax2 + 2.0}] [expr {$yp - 3.7}]
vias via2 [expr {$ax2 - 1.9}] [expr {$tlb_y0 + 0.4}] [expr {$ax2 + 1.9}] [expr {$tlb_y1 + 0.1}]
vwire m2 $ax2 $coll_y0 [expr {$tlb_y1 - 0.05}] 3.2

# ---- BARS ----

foreach n {tl td xc xb xa} {
    set xs [dict get $ends $n]
    set y [dict get $bar $n]
    set h [expr {$n eq "tl" ? 1.4 : 0.8}]
    hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $y $h
}
foreach {n y} $gl {
    set xs [dict get $ends $n]
    hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y 0.3
}

# ---- WIRES ----

# inputs: vmn straight onto stage 1's outer ring, vmp under it on m1 to the inner ring
hwire m2 0 [expr {$ax1 - $xgb1 + 0.15}] $vmn_y 0.3
hwire m2 0 [expr {$ax1 - $xgb1 - 0.55}] $vmp_y 0.3
vias via1 [expr {$ax1 - $xgb1 - 0.69}] [expr {$vmp_y - 0.13}] [expr {$ax1 - $xgb1 - 0.43}] [expr {$vmp_y + 0.13}]
hwire m1 [expr {$ax1 - $xgb1 - 0.7}] [expr {$ax1 - $xga1 + 0.13}] $vmp_y 0.26
vias via1 [expr {$ax1 - $xga1 - 0.13}] [expr {$vmp_y - 0.13}] [expr {$ax1 - $xga1 + 0.13}] [expr {$vmp_y + 0.13}]
# stage-1 outputs to stage 2 on m4: s1n onto the outer ring, s1p onto the inner one
set s1n_x [expr {$ax2 - $xgb2 - 1.04}]
set s1p_x [expr {$ax2 - $xga2}]
foreach x0 [list [expr {$ax1 - 1.4}] [expr {$ax1 + 1.4}]] x1 [list $s1n_x $s1p_x] y [list $s1n_y $s1p_y] \
        yd [list 50.0 51.0] {
    hwire m4 [expr {$x0 - 0.4}] [expr {$x1 + 0.2}] $y 0.8
    vias via3 [expr {$x0 - 0.25}] [expr {$y - 0.25}] [expr {$x0 + 0.25}] [expr {$y + 0.25}]
    vias via3 [expr {$x1 - 0.18}] [expr {$y - 0.25}] [expr {$x1 + 0.18}] [expr {$y + 0.25}]
    vwire m3 $x1 [expr {$yd - 0.2}] [expr {$y + 0.3}] 0.4
    vias via2 [expr {$x1 - 0.14}] [expr {$yd - 0.14}] [expr {$x1 + 0.14}] [expr {$yd + 0.14}]
}
hwire m2 [expr {$s1n_x - 0.2}] [expr {$ax2 - $xgb2 + 0.15}] 50.0 0.3
# outputs to the right edge on m4
foreach x [list [expr {$ax2 - 2.2}] [expr {$ax2 + 2.2}]] y [list $on_y $op_y] {
    hwire m4 [expr {$x - 0.8}] $W $y 0.8
    vias via3 [expr {$x - 0.7}] [expr {$y - 0.25}] [expr {$x + 0.7}] [expr {$y + 0.25}]
}

# vss in the upper band: two m1 lines fed from the bypass units' bottom plates on m3,
# each ring tied to one of them
foreach y [list $vss_lo $vss_hi] { hwire m1 0.9 94.0 $y 0.5 }
foreach x {31.0 93.5} {
    vwire m3 $x [expr {$cap_y + 14.2}] [expr {$vss_hi + 0.25}] 0.8
    foreach y [list $vss_lo $vss_hi] {
        vias via2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
        vias via1 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    }
}
foreach x [list [expr {$ax1 - 4.8}] [expr {$ax1 + 4.8}]] { tie $x [expr {$yp + 4.41}] $vss_hi }
foreach x [list [expr {$ax2 - 6.7}] [expr {$ax2 + 6.7}]] { tie $x [expr {$yp + 4.435}] $vss_hi }
tie [expr {$ax1 - 12.0}] [expr {$yr - 3.765}] $vss_hi
tie [expr {$ax2 + 12.0}] [expr {$yr - 3.215}] $vss_hi
tie 20.0 [expr {$ydump - 1.05}] $vss_lo
tie $xrc [expr {$yrc - 7.645}] $vss_lo
# the switches' ring to the array's on li (no via2 may lie under a capacitor area)
rect li [expr {$sw_x1 + 0.7}] 12.0 [expr {$ring_w + 0.085}] 12.4

# vdd down the left edge on m3 to the inverters' n-tap rings
vwire m3 0.5 [expr {$yIP - 0.3}] $vdd_y0 0.7
vias via2 0.36 [expr {$yIP - 0.2}] 0.64 [expr {$yIP + 0.2}]
vias via1 0.37 [expr {$yIP - 0.2}] 0.63 [expr {$yIP + 0.2}]
vias mcon [expr {$inv_x0 - 0.875}] [expr {$yIP - 0.2}] [expr {$inv_x0 - 0.705}] [expr {$yIP + 0.2}]
rect m1 0.37 [expr {$yIP - 0.3}] [expr {$inv_x0 - 0.645}] [expr {$yIP + 0.3}]

# bias currents: vbn_d1 up the array's west side on m1, vbn_d2 along the bottom on m2
rect m2 [expr {$vbn1_x - 0.15}] 0 [expr {$vbn1_x + 0.15}] 4.3
vias via1 [expr {$vbn1_x - 0.13}] 3.97 [expr {$vbn1_x + 0.13}] 4.23
rect m1 [expr {$vbn1_x - 0.15}] 3.92 [expr {$vbn1_x + 0.15}] [expr {$ay_top + 0.39}]
set vbn2_pin 15.6
rect m2 [expr {$vbn2_pin - 0.15}] 0 [expr {$vbn2_pin + 0.15}] [expr {$vbn2_y + 0.15}]
hwire m2 [expr {$vbn2_pin - 0.15}] [expr {$vbn2_x + 0.15}] $vbn2_y 0.3
vwire m2 $vbn2_x [expr {$vbn2_y - 0.15}] [expr {$yR - 0.32}] 0.3
vias via1 [expr {$vbn2_x - 0.13}] [expr {$yR - 0.45}] [expr {$vbn2_x + 0.13}] [expr {$yR - 0.19}]

# ---- PORTS ----

set idx 1
foreach {net layer x y} [list vmp m2 0.1 $vmp_y vmn m2 0.1 $vmn_y rf_outp m4 [expr {$W - 0.1}] $op_y \
        rf_outn m4 [expr {$W - 0.1}] $on_y drv2 m2 $inv_x0 0.1 drv1 m2 [expr {$inv_x0 + 1.58}] 0.1 \
        drv0 m2 [expr {$inv_x0 + 3.16}] 0.1 vbn_d1 m2 $vbn1_x 0.1 vbn_d2 m2 $vbn2_pin 0.1 \
        vdd m1 [expr {$W - 2.0}] [expr {($vdd_y0 + $vdd_y1) / 2.0}] vss m1 [expr {$W - 2.0}] [expr {$rail_y / 2.0}]] {
    pin $net $layer $x $y $idx
    incr idx
}

select top cell
file mkdir build/gds
gds write build/gds/driver.gds
quit -noprompt
