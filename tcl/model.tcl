namespace eval model {
    variable units 31
    variable freqs {240 244 248}      ;# record keys, as the trim's
    variable ghz {2.40 2.44 2.48}
    variable pairs {ip in qp qn}      ;# I+, I-, Q+, Q-
    variable pins {p6 p5 p4 p3 p2 p1 p0 d2 d1 d0}
    variable tol_temp 0.01            ;# C
    variable tol_vdd 0.001            ;# V
    variable tol_pin 0.001            ;# V, code pin against its level
    variable tol_share 0.03           ;# I-side share of the DAC total against a/31
    variable tol_total 0.10           ;# DAC total against the deck's median
    variable tol_off 0.01             ;# off pair's current, share of the total
    variable elements 4               ;# array elements
    variable step 5.625
    variable grid_deg 0.1             ;# beam pattern grid
}

# ---- numbers and angles --------------------------------------------------------------

proc model::real {s what} {
    return [trim::real $s $what]
}

proc model::wrap {x} {
    return [trim::wrap $x]
}

proc model::median {values} {
    set v [lsort -real $values]
    set n [llength $v]
    if {!$n} { error "median of nothing" }
    if {$n % 2} { return [lindex $v [expr {$n / 2}]] }
    return [expr {([lindex $v [expr {$n / 2 - 1}]] + [lindex $v [expr {$n / 2}]]) / 2.0}]
}

# ---- codes ---------------------------------------------------------------------------

# Pin levels of a request: vm6..vm0 then drv2..drv0, each 0 or hi.
proc model::pin_levels {code drv hi} {
    set out [dict create]
    foreach b {6 5 4 3 2 1 0} { dict set out p$b [expr {(($code >> $b) & 1) ? $hi : 0.0}] }
    foreach b {2 1 0} { dict set out d$b [expr {(($drv >> $b) & 1) ? $hi : 0.0}] }
    return $out
}

# The code that puts n units on a pair, the other side on its plus pair.
proc model::pair_code {pair n} {
    variable units
    switch -- $pair {
        ip { return $n }
        in { return [expr {64 + $n}] }
        qp { return [expr {$units - $n}] }
        qn { return [expr {32 + $units - $n}] }
    }
    error "no pair '$pair' (ip in qp qn)"
}

# The pair and its unit count that a code drives on one side (i or q).
proc model::code_pair {code side} {
    variable units
    set a [expr {$code & 31}]
    if {$side eq "i"} {
        return [list [expr {($code & 64) ? "in" : "ip"}] $a]
    }
    return [list [expr {($code & 32) ? "qn" : "qp"}] [expr {$units - $a}]]
}

# ---- simulator output ----------------------------------------------------------------

# Lines of ngspice output that mean a failed run.
proc model::sim_errors {lines} {
    set bad {}
    foreach line $lines {
        if {[regexp -nocase {error|abort|too small|singular|not available|no such|could not|cannot|can't|no convergence|failed} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

# Records from ngspice output: each starts at a line `@@rec SEQ`, and holds the
# `name = value` lines up to the next. Returns a list of dicts (seq, then each name).
proc model::parse_records {lines} {
    set out {}
    set cur {}
    foreach line $lines {
        if {[regexp {^@@rec (\S+)\s*$} $line -> seq]} {
            if {[llength $cur]} { lappend out $cur }
            set cur [dict create seq $seq]
        } elseif {[regexp {^(\S+) = (\S+)\s*$} $line -> name value]} {
            if {![llength $cur]} { error "value '$name' before the first record" }
            if {[dict exists $cur $name]} { error "record [dict get $cur seq]: $name given twice" }
            dict set cur $name $value
        }
    }
    if {[llength $cur]} { lappend out $cur }
    return $out
}

# Check one deck's records against its requests and condition.
# requests: {seq code drv} in order; cond: temp vdd hi; values: the names each record
# must give besides the read-backs. Read-backs: the sequence source, temperature,
# v(vdd), the frequency count, every code pin, and the four pair currents (side share
# a/31, the off pair of each side idle, total within 10 % of the deck's median).
# Returns the records as dicts of numbers with seq, code and drv, in request order.
proc model::check_block {records requests cond values} {
    variable pins
    variable tol_temp
    variable tol_vdd
    variable tol_pin
    variable tol_share
    variable tol_total
    variable tol_off
    variable units
    foreach k {temp vdd hi} {
        if {![dict exists $cond $k]} { error "check: condition lacks $k" }
    }
    if {[llength $records] != [llength $requests]} {
        error "check: [llength $records] records for [llength $requests] requests"
    }
    set fields [concat {rseq rtemp rvdd nf iip iin iqp iqn} $pins $values]
    set out {}
    foreach r $records q $requests {
        lassign $q seq code drv
        if {[dict get $r seq] ne $seq} { error "check: record [dict get $r seq] answers request $seq" }
        set id "record $seq (code $code drv $drv)"
        set n [dict create seq $seq code $code drv $drv]
        foreach k $fields {
            if {![dict exists $r $k]} { error "check: $id lacks $k" }
            dict set n $k [real [dict get $r $k] "check: $id $k"]
        }
        if {[dict get $n rseq] != $seq} {
            error "check: $id reads back sequence number [dict get $n rseq]: stale"
        }
        if {abs([dict get $n rtemp] - [dict get $cond temp]) > $tol_temp} {
            error "check: $id reads back [dict get $n rtemp] C, want [dict get $cond temp] C"
        }
        if {abs([dict get $n rvdd] - [dict get $cond vdd]) > $tol_vdd} {
            error "check: $id reads back v(vdd) [dict get $n rvdd] V, want [dict get $cond vdd] V"
        }
        if {[dict get $n nf] != 3} { error "check: $id has [dict get $n nf] frequencies, want 3" }
        dict for {pin level} [pin_levels $code $drv [dict get $cond hi]] {
            if {abs([dict get $n $pin] - $level) > $tol_pin} {
                error "check: $id pin $pin reads [dict get $n $pin] V, want $level V"
            }
        }
        lappend out $n
    }
    set totals [lmap n $out { expr {[dict get $n iip] + [dict get $n iin] + [dict get $n iqp] + [dict get $n iqn]} }]
    set itot [median $totals]
    if {$itot <= 0} { error "check: DAC total $itot A is not positive" }
    foreach n $out tot $totals {
        set id "record [dict get $n seq] (code [dict get $n code] drv [dict get $n drv])"
        if {abs($tot - $itot) > $tol_total * $itot} {
            error "check: $id DAC total [format %.4g $tot] A, the deck's median [format %.4g $itot] A"
        }
        set code [dict get $n code]
        set a [expr {$code & 31}]
        set ion [dict get $n [expr {($code & 64) ? "iin" : "iip"}]]
        set ioff [dict get $n [expr {($code & 64) ? "iip" : "iin"}]]
        set qon [dict get $n [expr {($code & 32) ? "iqn" : "iqp"}]]
        set qoff [dict get $n [expr {($code & 32) ? "iqp" : "iqn"}]]
        if {$ioff > $tol_off * $tot || $qoff > $tol_off * $tot} {
            error "check: $id an off pair carries current: sign not applied"
        }
        if {abs($ion / $tot - $a / double($units)) > $tol_share} {
            error "check: $id I share [format %.4f [expr {$ion / $tot}]] does not match a/31 = [format %.4f [expr {$a / double($units)}]]"
        }
        if {abs(($ion + $qon) / $tot - 1.0) > $tol_share} {
            error "check: $id the on pairs carry [format %.4f [expr {($ion + $qon) / $tot}]] of the total"
        }
    }
    return $out
}

# ---- parameters ----------------------------------------------------------------------

# Complex value {re im} of a record's name prefix at frequency index k.
proc model::cval {rec prefix k} {
    return [list [dict get $rec ${prefix}r$k] [dict get $rec ${prefix}i$k]]
}

# ppf: records of codes a = 0..31 (signs 0), values hir/hii/hqr/hqi at k = 0..2.
# Returns a dict a -> list over k of {i_re i_im q_re q_im}.
proc model::ppf_params {records} {
    variable units
    set out [dict create]
    foreach r $records {
        set c [dict get $r code]
        if {$c > $units} { error "ppf: code $c has a sign bit set" }
        if {[dict exists $out $c]} { error "ppf: a = $c given twice" }
        set row {}
        foreach k {0 1 2} { lappend row [concat [cval $r hi $k] [cval $r hq $k]] }
        dict set out $c $row
    }
    for {set a 0} {$a <= $units} {incr a} {
        if {![dict exists $out $a]} { error "ppf: a = $a missing" }
    }
    return $out
}

# Pairs: records of the I-drive deck and the Q-drive deck, values gr/gi at k = 0..2.
# Returns a dict pair -> n -> list over k of {re im}.
proc model::pair_params {recI recQ} {
    variable pairs
    variable units
    set out [dict create]
    foreach side {i q} recs [list $recI $recQ] {
        foreach r $recs {
            set c [dict get $r code]
            lassign [code_pair $c $side] p n
            set other [expr {$side eq "i" ? ($c & 32) : ($c & 64)}]
            if {$other} { error "pairs: code $c drives the other side's minus pair" }
            if {[dict exists $out $p $n]} { error "pairs: $p at $n units given twice" }
            dict set out $p $n [lmap k {0 1 2} { cval $r g $k }]
        }
    }
    foreach p $pairs {
        for {set n 0} {$n <= $units} {incr n} {
            if {![dict exists $out $p $n]} { error "pairs: $p at $n units missing" }
        }
    }
    return $out
}

# Driver: records at drv 0..7, values dr/di at k = 0..2 (output over input).
# Returns a dict drv -> list over k of {re im}.
proc model::driver_params {records} {
    set out [dict create]
    foreach r $records {
        set d [dict get $r drv]
        if {[dict exists $out $d]} { error "driver: drv $d given twice" }
        dict set out $d [lmap k {0 1 2} { cval $r d $k }]
    }
    for {set d 0} {$d < 8} {incr d} {
        if {![dict exists $out $d]} { error "driver: drv $d missing" }
    }
    return $out
}

# ---- parameter file --------------------------------------------------------------------

proc model::params_text {params comment} {
    variable ghz
    variable pairs
    variable units
    set out ""
    foreach line [split $comment \n] { append out "# $line\n" }
    foreach k {0 1 2} { append out "freq $k [lindex $ghz $k]\n" }
    for {set a 0} {$a <= $units} {incr a} {
        foreach k {0 1 2} {
            append out "ppf $a $k [join [lmap x [lindex [dict get $params ppf $a] $k] {format %.10g $x}]]\n"
        }
    }
    foreach p $pairs {
        for {set n 0} {$n <= $units} {incr n} {
            foreach k {0 1 2} {
                append out "pair $p $n $k [join [lmap x [lindex [dict get $params pair $p $n] $k] {format %.10g $x}]]\n"
            }
        }
    }
    for {set d 0} {$d < 8} {incr d} {
        foreach k {0 1 2} {
            append out "driver $d $k [join [lmap x [lindex [dict get $params driver $d] $k] {format %.10g $x}]]\n"
        }
    }
    return $out
}

proc model::write_params {path params comment} {
    set f [open $path w]
    puts -nonewline $f [params_text $params $comment]
    close $f
}

# Strict reader, the same language as the SystemVerilog model's: comment lines start
# with #, fields are single-space separated plain decimals, every entry exactly once.
# Errors name the line. Returns a dict: freq (list), ppf, pair, driver as above.
proc model::parse_params {text {name parameters}} {
    variable pairs
    variable units
    set lines [split $text \n]
    if {[llength $lines] && [lindex $lines end] eq ""} { set lines [lrange $lines 0 end-1] }
    set freq [dict create]
    set ppf [dict create]
    set pair [dict create]
    set driver [dict create]
    set n 0
    foreach line $lines {
        incr n
        set where "$name line $n"
        if {$line eq ""} { error "$where: empty line" }
        if {[string index $line 0] eq "#"} continue
        if {![regexp {^[ -~]+$} $line]} { error "$where: control character in '$line'" }
        set f [split $line " "]
        if {[lsearch -exact $f ""] >= 0} { error "$where: fields must be separated by single spaces: '$line'" }
        switch -- [lindex $f 0] {
            freq {
                if {[llength $f] != 3} { error "$where: want 'freq k GHz': '$line'" }
                set k [index [lindex $f 1] 2 $where]
                if {[dict exists $freq $k]} { error "$where: freq $k given twice" }
                dict set freq $k [real [lindex $f 2] $where]
            }
            ppf {
                if {[llength $f] != 7} { error "$where: want 'ppf a k i_re i_im q_re q_im': '$line'" }
                set a [index [lindex $f 1] $units $where]
                set k [index [lindex $f 2] 2 $where]
                if {[dict exists $ppf $a $k]} { error "$where: ppf $a $k given twice" }
                dict set ppf $a $k [lmap x [lrange $f 3 6] { real $x $where }]
            }
            pair {
                if {[llength $f] != 6} { error "$where: want 'pair NAME n k re im': '$line'" }
                set p [lindex $f 1]
                if {$p ni $pairs} { error "$where: no pair '$p' (ip in qp qn)" }
                set m [index [lindex $f 2] $units $where]
                set k [index [lindex $f 3] 2 $where]
                if {[dict exists $pair $p $m $k]} { error "$where: pair $p $m $k given twice" }
                dict set pair $p $m $k [lmap x [lrange $f 4 5] { real $x $where }]
            }
            driver {
                if {[llength $f] != 5} { error "$where: want 'driver d k re im': '$line'" }
                set d [index [lindex $f 1] 7 $where]
                set k [index [lindex $f 2] 2 $where]
                if {[dict exists $driver $d $k]} { error "$where: driver $d $k given twice" }
                dict set driver $d $k [lmap x [lrange $f 3 4] { real $x $where }]
            }
            default { error "$where: unknown entry '$line'" }
        }
    }
    # complete: the same shapes as made by the extraction above
    set out [dict create freq {} ppf {} pair {} driver {}]
    foreach k {0 1 2} {
        if {![dict exists $freq $k]} { error "$name: freq $k missing" }
        dict lappend out freq [dict get $freq $k]
    }
    if {!([lindex [dict get $out freq] 0] < [lindex [dict get $out freq] 1]
          && [lindex [dict get $out freq] 1] < [lindex [dict get $out freq] 2])} {
        error "$name: frequencies not rising"
    }
    for {set a 0} {$a <= $units} {incr a} {
        foreach k {0 1 2} { if {![dict exists $ppf $a $k]} { error "$name: ppf $a $k missing" } }
        dict set out ppf $a [lmap k {0 1 2} { dict get $ppf $a $k }]
    }
    foreach p $pairs {
        for {set m 0} {$m <= $units} {incr m} {
            foreach k {0 1 2} { if {![dict exists $pair $p $m $k]} { error "$name: pair $p $m $k missing" } }
            dict set out pair $p $m [lmap k {0 1 2} { dict get $pair $p $m $k }]
        }
    }
    for {set d 0} {$d < 8} {incr d} {
        foreach k {0 1 2} { if {![dict exists $driver $d $k]} { error "$name: driver $d $k missing" } }
        dict set out driver $d [lmap k {0 1 2} { dict get $driver $d $k }]
    }
    return $out
}

proc model::read_params {path} {
    if {[catch {open $path r} f]} { error "cannot read parameter file $path" }
    set text [read $f]
    close $f
    return [parse_params $text $path]
}

proc model::index {s hi where} {
    if {![trim::is_decimal $s]} { error "$where: '$s' is not a plain decimal" }
    if {$s > $hi} { error "$where: $s out of range 0..$hi" }
    return $s
}

# ---- the channel equation ----------------------------------------------------------------

proc model::cmul {x y} {
    lassign $x a b
    lassign $y c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

proc model::cadd {x y} {
    return [list [expr {[lindex $x 0] + [lindex $y 0]}] [expr {[lindex $x 1] + [lindex $y 1]}]]
}

# S21 = 2 D(drv) (H_I(a) G_I(a) + H_Q(a) G_Q(31 - a)) at frequency index k, as {re im}:
# the model's equation, kept here to check the simulator's answers against.
proc model::s21 {params code drv k} {
    set a [expr {$code & 31}]
    lassign [lindex [dict get $params ppf $a] $k] hir hii hqr hqi
    lassign [code_pair $code i] pi ni
    lassign [code_pair $code q] pq nq
    set vi [cmul [list $hir $hii] [lindex [dict get $params pair $pi $ni] $k]]
    set vq [cmul [list $hqr $hqi] [lindex [dict get $params pair $pq $nq] $k]]
    set s [cmul [lindex [dict get $params driver $drv] $k] [cadd $vi $vq]]
    return [list [expr {2.0 * [lindex $s 0]}] [expr {2.0 * [lindex $s 1]}]]
}

proc model::db_deg {c} {
    lassign $c re im
    return [list [expr {20.0 * log10(hypot($re, $im))}] [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]]
}

# ---- the model's sweep -------------------------------------------------------------------

# Compile the model with its sweep and run it on a parameter file. Returns the sweep's
# lines; a compile error, a $fatal or any other failed exit is an error.
proc model::run_sweep {root params workdir} {
    set vvp [file join $workdir phaser_model_sweep.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp [file join $root model phaser_model.sv] \
            [file join $root model phaser_model_sweep.sv] 2>@1} msg]} { error "iverilog: $msg" }
    if {[catch {exec vvp -n $vvp +model_params=$params 2>@1} out]} { error "vvp: $out" }
    return [split $out \n]
}

# Records from the sweep's lines `rec code drv k gain_db phase_deg`: one dict a code and
# driver code, with g240 p240 g244 p244 g248 p248 as the trim's records. Every point
# must be there once and be finite, and the sweep's own count must agree.
proc model::sweep_records {lines} {
    variable freqs
    set got [dict create]
    set count ""
    foreach line $lines {
        if {[regexp {^rec (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> c d k g p]} {
            foreach v [list $c $d $k] { index $v 127 "sweep: '$line'" }
            if {$d > 7 || $k > 2} { error "sweep: out of range: '$line'" }
            if {[dict exists $got $c $d $k]} { error "sweep: point $c $d $k given twice" }
            dict set got $c $d $k [list [real $g "sweep: '$line'"] [real $p "sweep: '$line'"]]
        } elseif {[regexp {^sweep points (\d+)$} $line -> count]} {
        }
    }
    if {$count ne "3072"} { error "sweep: the sweep did not finish (count '$count')" }
    set out {}
    for {set c 0} {$c < 128} {incr c} {
        for {set d 0} {$d < 8} {incr d} {
            set r [dict create code $c drv $d]
            foreach k {0 1 2} f $freqs {
                if {![dict exists $got $c $d $k]} { error "sweep: point $c $d $k missing" }
                lassign [dict get $got $c $d $k] g p
                dict set r g$f $g
                dict set r p$f $p
            }
            lappend out $r
        }
    }
    return $out
}

# ---- trim on model records -------------------------------------------------------------------

# The trim's steps 2 to 4 on a full set of records (every code at every drv), with the
# trim's own procedures. Returns a dict: pred, pmap, table.
proc model::trim_table {records} {
    set idx [dict create]
    foreach r $records { dict set idx [dict get $r code] [dict get $r drv] $r }
    set rec4 [lmap c [lsort -integer [dict keys $idx]] { dict get $idx $c 4 }]
    set rec31 [lmap d {0 1 2 3 4 5 6 7} { dict get $idx 31 $d }]
    set pred [trim::predict $rec4 $rec31]
    set recp [lmap c [lsort -integer [dict keys $pred]] { dict get $idx $c [dict get $pred $c] }]
    set pmap [trim::phase_pick $recp]
    set rec4g {}
    foreach c [lsort -integer -unique [dict values $pmap]] {
        for {set d 0} {$d < 8} {incr d} { lappend rec4g [dict get $idx $c $d] }
    }
    set table [trim::gain_pick $pmap $rec4g]
    return [dict create pred $pred pmap $pmap table $table]
}

# A table written by make model-params: its first line says so, the rest is the trim's
# table, read by the trim's strict reader.
proc model::read_generated_table {path} {
    if {[catch {open $path r} f]} { error "cannot read table $path" }
    set text [read $f]
    close $f
    set first [lindex [split $text \n] 0]
    if {![string match "# generated by*" $first]} { error "$path line 1: not a generated table: '$first'" }
    return [trim::parse_table [string range $text [expr {[string length $first] + 1}] end] $path]
}

# Complex S21 {re im} of each state of a table at 2.44 GHz, from the model's records.
proc model::state_gains {records table} {
    set out [dict create]
    dict for {i r} [trim::by_state $table [table_records $records $table]] {
        set m [expr {pow(10.0, [dict get $r g244] / 20.0)}]
        set ph [expr {[dict get $r p244] * acos(-1.0) / 180.0}]
        dict set out $i [list [expr {$m * cos($ph)}] [expr {$m * sin($ph)}]]
    }
    return $out
}

# Records of a table's entries, each {code drv} once.
proc model::table_records {records table} {
    set idx [dict create]
    foreach r $records { dict set idx [list [dict get $r code] [dict get $r drv]] $r }
    set out {}
    set seen [dict create]
    dict for {i e} $table {
        if {[dict exists $seen $e]} continue
        dict set seen $e 1
        if {![dict exists $idx $e]} { error "no record for code/drv $e" }
        lappend out [dict get $idx $e]
    }
    return $out
}

# ---- polyphase figures -----------------------------------------------------------------

# Quadrature error (deg) and I/Q amplitude imbalance (dB) of the ppf with the vm_core
# gates at the balanced split, where both sides carry current (a = 15 and 16): the
# largest magnitude over those and the three frequencies, with its sign.
proc model::ppf_figures {ppf} {
    set quad 0.0
    set imb 0.0
    foreach a {15 16} {
        foreach h [dict get $ppf $a] {
            lassign $h ir ii qr qi
            set q [wrap [expr {(atan2($qi, $qr) - atan2($ii, $ir)) * 180.0 / acos(-1.0) - 90.0}]]
            set m [expr {20.0 * log10(hypot($qr, $qi) / hypot($ir, $ii))}]
            if {abs($q) > abs($quad)} { set quad $q }
            if {abs($m) > abs($imb)} { set imb $m }
        }
    }
    return [dict create quad_err_deg $quad imbalance_db $imb]
}

# ---- beams ---------------------------------------------------------------------------------

# splitmix64: a seeded generator whose sequence is fixed, independent of Tcl's rand().
proc model::rng_next {stateVar} {
    upvar 1 $stateVar s
    set m 0xFFFFFFFFFFFFFFFF
    set s [expr {($s + 0x9E3779B97F4A7C15) & $m}]
    set z $s
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $m}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $m}]
    return [expr {$z ^ ($z >> 31)}]
}

# Uniform in (0, 1].
proc model::rng_uniform {stateVar} {
    upvar 1 $stateVar s
    return [expr {(([rng_next s] >> 11) + 1) / 9007199254740992.0}]
}

# Standard normal, Box-Muller.
proc model::rng_gauss {stateVar} {
    upvar 1 $stateVar s
    set u1 [rng_uniform s]
    set u2 [rng_uniform s]
    return [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1.0) * $u2)}]
}

# States that steer a half-wavelength array to theta (deg): element k needs the phase
# -k * 180 * sin(theta), rounded to the nearest state.
proc model::steer_states {theta} {
    variable elements
    variable step
    set out {}
    for {set k 0} {$k < $elements} {incr k} {
        set want [expr {-$k * 180.0 * sin($theta * acos(-1.0) / 180.0)}]
        set want [expr {fmod(fmod($want, 360.0) + 360.0, 360.0)}]
        lappend out [expr {int(floor($want / $step + 0.5)) % 64}]
    }
    return $out
}

# |AF(theta)| of complex element weights at half-wavelength spacing:
# AF = sum_k w_k exp(j k pi sin theta).
proc model::af {weights theta} {
    set x [expr {acos(-1.0) * sin($theta * acos(-1.0) / 180.0)}]
    set c [expr {cos($x)}]
    set s [expr {sin($x)}]
    set er 1.0
    set ei 0.0
    set re 0.0
    set im 0.0
    foreach w $weights {
        lassign $w a b
        set re [expr {$re + $a * $er - $b * $ei}]
        set im [expr {$im + $a * $ei + $b * $er}]
        set t [expr {$er * $c - $ei * $s}]
        set ei [expr {$er * $s + $ei * $c}]
        set er $t
    }
    return [expr {hypot($re, $im)}]
}

# Maximum of |AF| between lo and hi (deg) by golden-section search.
proc model::refine {weights lo hi} {
    set g [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $lo
    set b $hi
    set c [expr {$b - $g * ($b - $a)}]
    set d [expr {$a + $g * ($b - $a)}]
    set fc [af $weights $c]
    set fd [af $weights $d]
    for {set i 0} {$i < 40} {incr i} {
        if {$fc > $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $g * ($b - $a)}]
            set fc [af $weights $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $g * ($b - $a)}]
            set fd [af $weights $d]
        }
    }
    set t [expr {($a + $b) / 2.0}]
    return [list $t [af $weights $t]]
}

# Beam of complex weights over -90..90 deg: the main lobe's peak, and the highest
# sidelobe, i.e. the largest |AF| outside the main lobe, which ends at the first
# minimum on each side. Returns a dict peak_deg sidelobe_db (against the peak).
proc model::beam {weights} {
    variable grid_deg
    set n [expr {int(round(180.0 / $grid_deg))}]
    set v {}
    for {set i 0} {$i <= $n} {incr i} { lappend v [af $weights [expr {-90.0 + $i * $grid_deg}]] }
    set top 0
    for {set i 1} {$i <= $n} {incr i} { if {[lindex $v $i] > [lindex $v $top]} { set top $i } }
    set lo [expr {-90.0 + max($top - 1, 0) * $grid_deg}]
    set hi [expr {-90.0 + min($top + 1, $n) * $grid_deg}]
    lassign [refine $weights $lo $hi] peak fpeak
    set left $top
    while {$left > 0 && [lindex $v [expr {$left - 1}]] < [lindex $v $left]} { incr left -1 }
    set right $top
    while {$right < $n && [lindex $v [expr {$right + 1}]] < [lindex $v $right]} { incr right }
    set side -1
    for {set i 0} {$i <= $n} {incr i} {
        if {$i >= $left && $i <= $right} continue
        if {$side < 0 || [lindex $v $i] > [lindex $v $side]} { set side $i }
    }
    if {$side < 0} { error "beam: no sidelobe between -90 and 90 deg" }
    set fside [lindex $v $side]
    if {$side > 0 && $side < $n && [lindex $v [expr {$side - 1}]] <= $fside && [lindex $v [expr {$side + 1}]] <= $fside} {
        set fside [lindex [refine $weights [expr {-90.0 + ($side - 1) * $grid_deg}] [expr {-90.0 + ($side + 1) * $grid_deg}]] 1]
    }
    return [dict create peak_deg $peak sidelobe_db [expr {20.0 * log10($fside / $fpeak)}]]
}

# Beam trials. gains: state -> complex S21 {re im} of the table's entry. Each trial t
# (seed seed0 + t) draws, for each angle and element, a Gaussian phase error (sigma_deg)
# and gain error (sigma_db) on top of the state's own complex gain.
# Returns a list of dicts: trial seed steer_deg peak_deg pointing_err_deg sidelobe_db.
proc model::beam_trials {gains angles ntrials seed0 sigma_deg sigma_db} {
    set out {}
    for {set t 0} {$t < $ntrials} {incr t} {
        set s [expr {$seed0 + $t}]
        foreach theta $angles {
            set w {}
            foreach i [steer_states $theta] {
                lassign [dict get $gains $i] re im
                set dp [expr {$sigma_deg * [rng_gauss s] * acos(-1.0) / 180.0}]
                set dg [expr {pow(10.0, $sigma_db * [rng_gauss s] / 20.0)}]
                lappend w [list [expr {$dg * ($re * cos($dp) - $im * sin($dp))}] [expr {$dg * ($re * sin($dp) + $im * cos($dp))}]]
            }
            set b [beam $w]
            lappend out [dict create trial $t seed [expr {$seed0 + $t}] steer_deg $theta \
                peak_deg [dict get $b peak_deg] \
                pointing_err_deg [expr {abs([dict get $b peak_deg] - $theta)}] \
                sidelobe_db [dict get $b sidelobe_db]]
        }
    }
    return $out
}

# Worst of the trials: the largest pointing error and the highest sidelobe, each with
# the trial and angle that gave it (first in seed and angle order on a tie).
proc model::beam_worst {results} {
    if {![llength $results]} { error "beam: no trials" }
    set wp ""
    set ws ""
    foreach r [lsort -command [list apply {{a b} {
        set d [expr {[dict get $a seed] - [dict get $b seed]}]
        if {$d != 0} { return $d }
        return [expr {[dict get $a steer_deg] < [dict get $b steer_deg] ? -1 : ([dict get $a steer_deg] > [dict get $b steer_deg] ? 1 : 0)}]
    }}] $results] {
        if {$wp eq "" || [dict get $r pointing_err_deg] > [dict get $wp pointing_err_deg]} { set wp $r }
        if {$ws eq "" || [dict get $r sidelobe_db] > [dict get $ws sidelobe_db]} { set ws $r }
    }
    return [dict create pointing $wp sidelobe $ws]
}
