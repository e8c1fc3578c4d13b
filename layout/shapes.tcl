proc u {x} { expr {int(round($x * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}
proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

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

# kit device centred on (cx, cy); turn 1 mirrors it, 2 turns it a quarter clockwise
proc dev {name gen cx cy turn args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    if {$turn == 1} { sideways }
    if {$turn == 2} { clockwise 90 }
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

# port label on metal, in the schematic's order
proc pin {name layer x y idx} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    port make $idx
}

# cut array over an area; each metal reaches 0.045 past the area on every side, which
# holds every via's end-of-line enclosure
proc vias {cut x1 y1 x2 y2} {
    set lo [dict get {mcon li via1 m1 via2 m2 via3 m3} $cut]
    set hi [dict get {mcon m1 via1 m2 via2 m3 via3 m4} $cut]
    set g 0.045
    if {$cut eq "mcon"} {
        rect li $x1 $y1 $x2 $y2
        set g 0.06
    } else {
        rect $lo [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    }
    rect $hi [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    rect $cut $x1 $y1 $x2 $y2
}

# p-tap ring on the centre lines x1, x2, y1, y2, as the kit's guard rings: 0.17 um of
# tap and li, contacts stopping 0.3 um short of each corner
proc ptap_ring {x1 y1 x2 y2} {
    foreach {a1 b1 a2 b2 horiz} [list $x1 $y1 $x2 $y1 1  $x1 $y2 $x2 $y2 1  $x1 $y1 $x1 $y2 0  $x2 $y1 $x2 $y2 0] {
        if {$horiz} {
            rect psd [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
            rect li [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
            rect psc [expr {$a1 + 0.3}] [expr {$b1 - 0.085}] [expr {$a2 - 0.3}] [expr {$b2 + 0.085}]
        } else {
            rect psd [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
            rect li [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
            rect psc [expr {$a1 - 0.085}] [expr {$b1 + 0.3}] [expr {$a2 + 0.085}] [expr {$b2 - 0.3}]
        }
    }
}
