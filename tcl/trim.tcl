namespace eval trim {
    variable step 5.625          ;# degrees between states (360/64)
    variable nstates 64
    variable refcode 31          ;# +I, a = 31: the reference code c0
    variable eps 1e-9            ;# distances closer than this are equal (ties)
    variable tol_fall 1e-9       ;# dB; a code falling more as drv rises takes all eight
    variable freqs {240 244 248} ;# record keys: 2.40, 2.44, 2.48 GHz
    # a record is a dict: the request (seq code drv) and its read-backs, the sequence
    # number, temperature (C), v(vdd), the I- and Q-side DAC currents (A), then gain (dB)
    # and phase (deg) at each frequency
    variable rbfields {rseq temp vdd ii iq g240 p240 g244 p244 g248 p248}
    variable tol_temp 0.01       ;# C, read-back against the condition
    variable tol_vdd 0.001       ;# V
    variable tol_share 0.03      ;# I-side share of the DAC total against a/31
    variable tol_total 0.10      ;# DAC total against the expected total, relative
    variable tol_canary_deg 0.01
    variable tol_canary_db 0.001
}

# Deck lines shared by the benches that change codes with `alter`: every code pin's
# source at 0 V, and the read-backs of temperature and the request's sequence number.
proc trim::code_sources {} {
    set lines {}
    foreach b {6 5 4 3 2 1 0} { lappend lines "Vvm$b vm$b 0 0" }
    foreach b {2 1 0} { lappend lines "Vdrv$b drv$b 0 0" }
    lappend lines "Btemp tmp 0 V=temper" "Vseq seq 0 0"
    return "[join $lines \n]\n"
}

# The `alter` commands that put code and drv on those sources, logic high at hi.
proc trim::code_alters {code drv hi} {
    set cmds {}
    foreach b {6 5 4 3 2 1 0} {
        lappend cmds "alter vvm$b dc=[expr {(($code >> $b) & 1) ? $hi : 0}]"
    }
    foreach b {2 1 0} {
        lappend cmds "alter vdrv$b dc=[expr {(($drv >> $b) & 1) ? $hi : 0}]"
    }
    return $cmds
}

# Every pick below breaks ties towards the lower code (or driver code) and does not
# depend on the order of the records.

# Wrap an angle in degrees into (-180, 180].
proc trim::wrap {x} {
    set y [expr {fmod(double($x), 360.0)}]
    if {$y > 180.0} {
        set y [expr {$y - 360.0}]
    } elseif {$y <= -180.0} {
        set y [expr {$y + 360.0}]
    }
    return $y
}

# A plain decimal integer: Tcl reads 031 as octal and 0x1f as hex, so no
# `string is integer` and no expr before this test.
proc trim::is_decimal {s} {
    return [regexp {^(0|[1-9][0-9]*)$} $s]
}

# A finite real number in plain decimal or e-notation; returns it as a double or
# raises an error. `string is double` accepts NaN, Inf and 0x1f, so it is not used.
proc trim::real {s what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s]} {
        error "$what: not a finite number: '$s'"
    }
    # scan reads decimal only (027 -> 27.0); expr could read 027 as octal
    if {[scan $s %g v] != 1 || $v != $v || abs($v) > 1e300} {
        error "$what: not a finite number: '$s'"
    }
    return $v
}

# Designed phase (deg) of code c: I = +/-a, Q = +/-(31 - a), vm6/vm5 the signs (1 = negative).
proc trim::designed_phase {c} {
    set a [expr {$c & 31}]
    set i [expr {($c & 64) ? -$a : $a}]
    set q [expr {($c & 32) ? -(31 - $a) : (31 - $a)}]
    return [expr {atan2($q, $i) * 180.0 / acos(-1.0)}]
}

# Untrimmed map: state -> code whose designed phase is nearest state*5.625 deg
# (wrapped distance; ties to the lower code); the driver code is 4 for every state.
# Returns a dict state -> {code drv}.
proc trim::untrimmed_map {} {
    variable step
    variable nstates
    variable eps
    set map [dict create]
    for {set i 0} {$i < $nstates} {incr i} {
        set best -1
        for {set c 0} {$c < 128} {incr c} {
            set d [expr {abs([wrap [expr {[designed_phase $c] - $i * $step}]])}]
            if {$best < 0 || $d < $bestd - $eps} {
                set best $c
                set bestd $d
            }
        }
        dict set map $i [list $best 4]
    }
    return $map
}

# Sort records by code, then drv, so that every pick below sees them in one order
# whatever order they came in.
proc trim::sorted {records} {
    return [lsort -command [list apply {{a b} {
        set d [expr {[dict get $a code] - [dict get $b code]}]
        if {$d != 0} { return $d }
        return [expr {[dict get $a drv] - [dict get $b drv]}]
    }}] $records]
}

# Step 2: levelling prediction. rec4: the records of the codes at drv 4; rec31: code 31
# at drv 0..7. Predicted gain of code c at drv d = G_c(4) + G_31(d) - G_31(4) (2.44 GHz);
# target = least over codes of each code's largest predicted gain; each code takes the
# drv whose predicted gain is nearest the target, equal distance -> lower drv.
# Returns a dict code -> drv.
proc trim::predict {rec4 rec31} {
    variable eps
    set g31 [dict create]
    foreach r $rec31 {
        if {[dict get $r code] != 31} {
            error "predict: driver-step record is code [dict get $r code], not 31"
        }
        set d [dict get $r drv]
        if {[dict exists $g31 $d]} { error "predict: code 31 at drv $d given twice" }
        dict set g31 $d [dict get $r g244]
    }
    for {set d 0} {$d < 8} {incr d} {
        if {![dict exists $g31 $d]} { error "predict: code 31 at drv $d missing" }
    }
    set g4 [dict create]
    foreach r $rec4 {
        set c [dict get $r code]
        if {[dict get $r drv] != 4} { error "predict: code $c measured at drv [dict get $r drv], not 4" }
        if {[dict exists $g4 $c]} { error "predict: code $c at drv 4 given twice" }
        dict set g4 $c [dict get $r g244]
    }
    set step31 [dict create]
    set top -1e300
    for {set d 0} {$d < 8} {incr d} {
        dict set step31 $d [expr {[dict get $g31 $d] - [dict get $g31 4]}]
        if {[dict get $step31 $d] > $top} { set top [dict get $step31 $d] }
    }
    set target 1e300
    foreach c [lsort -integer [dict keys $g4]] {
        set reach [expr {[dict get $g4 $c] + $top}]
        if {$reach < $target} { set target $reach }
    }
    set pick [dict create]
    foreach c [lsort -integer [dict keys $g4]] {
        set best -1
        for {set d 0} {$d < 8} {incr d} {
            set dist [expr {abs([dict get $g4 $c] + [dict get $step31 $d] - $target)}]
            if {$best < 0 || $dist < $bestd - $eps} {
                set best $d
                set bestd $dist
            }
        }
        dict set pick $c $best
    }
    return $pick
}

# Step 3: phase pick. records: the codes measured at their predicted drv (one record a
# code). phi0 = phase of code 31 at 2.44 GHz; state i takes the code whose wrapped
# distance to phi0 + i*5.625 is least, equal distance -> lower code.
# Returns a dict state -> code.
proc trim::phase_pick {records} {
    variable step
    variable nstates
    variable refcode
    variable eps
    set seen [dict create]
    foreach r $records {
        set c [dict get $r code]
        if {[dict exists $seen $c]} { error "phase pick: code $c given twice" }
        dict set seen $c 1
    }
    if {![dict exists $seen $refcode]} { error "phase pick: reference code $refcode missing" }
    set records [sorted $records]
    foreach r $records {
        if {[dict get $r code] == $refcode} { set phi0 [dict get $r p244] }
    }
    set map [dict create]
    for {set i 0} {$i < $nstates} {incr i} {
        set target [expr {$phi0 + $i * $step}]
        set best -1
        foreach r $records {
            set d [expr {abs([wrap [expr {[dict get $r p244] - $target}]])}]
            if {$best < 0 || $d < $bestd - $eps} {
                set best [dict get $r code]
                set bestd $d
            }
        }
        dict set map $i $best
    }
    return $map
}

# Step 4: gain pick. pmap: state -> code (from the phase pick); records: every picked
# code at drv 0..7 (one record per code and drv). T = least over states of each
# state's largest gain (2.44 GHz); each state takes the drv whose gain is nearest T,
# equal distance -> lower drv. Returns the table: a dict state -> {code drv}.
proc trim::gain_pick {pmap records} {
    variable nstates
    variable eps
    set g [dict create]
    foreach r [sorted $records] {
        set key [list [dict get $r code] [dict get $r drv]]
        if {[dict exists $g $key]} { error "gain pick: code [lindex $key 0] drv [lindex $key 1] given twice" }
        dict set g $key [dict get $r g244]
    }
    set T 1e300
    for {set i 0} {$i < $nstates} {incr i} {
        set c [dict get $pmap $i]
        set top -1e300
        for {set d 0} {$d < 8} {incr d} {
            if {![dict exists $g [list $c $d]]} { error "gain pick: code $c at drv $d missing" }
            set v [dict get $g [list $c $d]]
            if {$v > $top} { set top $v }
        }
        if {$top < $T} { set T $top }
    }
    set table [dict create]
    for {set i 0} {$i < $nstates} {incr i} {
        set c [dict get $pmap $i]
        set best -1
        for {set d 0} {$d < 8} {incr d} {
            set dist [expr {abs([dict get $g [list $c $d]] - $T)}]
            if {$best < 0 || $dist < $bestd - $eps} {
                set best $d
                set bestd $dist
            }
        }
        dict set table $i [list $c $best]
    }
    return $table
}

# Step 4 by search: as gain_pick, measuring only the driver codes that decide each pick
# when a code's gain rises with the driver code. Every code is measured at drv 7 (its
# largest gain) and at its predicted drv; T = least over the codes of their largest
# measured gain; each code is then measured at the next drv towards T until T lies
# between two neighbours (or beyond drv 0 or 7). A code whose measured gain falls as drv
# rises is measured at all eight, so its largest gain and its pick are gain_pick's.

# The measured gains (2.44 GHz) of the picked codes: a dict code -> {drv gain ...}, codes
# and drvs ascending. A record of a code no state picked, one given twice or one that is
# not a number raises an error.
proc trim::picked_gains {pmap records} {
    variable nstates
    set codes [dict create]
    for {set i 0} {$i < $nstates} {incr i} {
        if {![dict exists $pmap $i]} { error "gain search: state $i has no code" }
        dict set codes [dict get $pmap $i] {}
    }
    foreach r $records {
        foreach k {code drv g244} {
            if {![dict exists $r $k]} { error "gain search: record lacks $k: $r" }
        }
        set c [dict get $r code]
        set d [dict get $r drv]
        if {![is_decimal $c] || ![is_decimal $d] || $d > 7} {
            error "gain search: record code '$c' drv '$d' is not a code and a driver code"
        }
        if {![dict exists $codes $c]} { error "gain search: code $c drv $d: no state picked code $c" }
        if {[dict exists $codes $c $d]} { error "gain search: code $c drv $d given twice" }
        dict set codes $c $d [real [dict get $r g244] "gain search: code $c drv $d g244"]
    }
    set out [dict create]
    foreach c [lsort -integer [dict keys $codes]] {
        set g [dict get $codes $c]
        dict set out $c [dict create]
        foreach d [lsort -integer [dict keys $g]] { dict set out $c $d [dict get $g $d] }
    }
    return $out
}

# Where the search stands. pred: code -> predicted drv (step 2), or "" to ask only for
# drv 7; records: what is measured so far. Returns a dict: T (dB, "" until every code
# has its first points), next (the {code drv} pairs to measure next, none once every
# code is done) and gains (as picked_gains).
proc trim::gain_plan {pmap pred records} {
    variable tol_fall
    set gains [picked_gains $pmap $records]
    set next {}
    # FIRST POINTS
    dict for {c g} $gains {
        set want 7
        if {$pred ne ""} {
            if {![dict exists $pred $c]} { error "gain search: no predicted drv for code $c" }
            set p [dict get $pred $c]
            if {![is_decimal $p] || $p > 7} { error "gain search: predicted drv '$p' of code $c out of range" }
            lappend want $p
        }
        foreach d [lsort -integer -unique $want] {
            if {![dict exists $g $d]} { lappend next [list $c $d] }
        }
    }
    if {[llength $next]} { return [dict create T "" next $next gains $gains] }
    # FALLING GAIN: all eight
    dict for {c g} $gains {
        set prev ""
        set falls 0
        dict for {d v} $g {
            if {$prev ne "" && $v < $prev - $tol_fall} { set falls 1 }
            set prev $v
        }
        if {$falls} {
            for {set d 0} {$d < 8} {incr d} {
                if {![dict exists $g $d]} { lappend next [list $c $d] }
            }
        }
    }
    if {[llength $next]} { return [dict create T "" next $next gains $gains] }
    # TARGET
    set T 1e300
    dict for {c g} $gains {
        set top -1e300
        dict for {d v} $g { if {$v > $top} { set top $v } }
        if {$top < $T} { set T $top }
    }
    # ONE STEP TOWARDS T
    dict for {c g} $gains {
        set below -1
        dict for {d v} $g { if {$v <= $T} { set below $d } }
        if {$below < 0} {
            # every measured gain is above T: one drv lower than the lowest
            set d [lindex [dict keys $g] 0]
            if {$d > 0} { lappend next [list $c [expr {$d - 1}]] }
        } elseif {$below < 7 && ![dict exists $g [expr {$below + 1}]]} {
            lappend next [list $c [expr {$below + 1}]]
        }
    }
    return [dict create T $T next $next gains $gains]
}

# The pick once the search is done: each state takes, among its code's measured drvs,
# the one whose gain is nearest T, equal distance -> lower drv. Fails while gain_plan
# still asks for a measurement. Returns the table: a dict state -> {code drv}.
proc trim::gain_pick_searched {pmap records} {
    variable nstates
    variable eps
    set plan [gain_plan $pmap "" $records]
    set next [dict get $plan next]
    if {[llength $next]} {
        error "gain pick: the search is not done: [llength $next] pairs to measure, the first code [lindex $next 0 0] drv [lindex $next 0 1]"
    }
    set T [dict get $plan T]
    set table [dict create]
    for {set i 0} {$i < $nstates} {incr i} {
        set c [dict get $pmap $i]
        set best -1
        dict for {d v} [dict get $plan gains $c] {
            set dist [expr {abs($v - $T)}]
            if {$best < 0 || $dist < $bestd - $eps} {
                set best $d
                set bestd $dist
            }
        }
        dict set table $i [list $c $best]
    }
    return $table
}

# The search, round by round. reuse: records taken before at the build condition; those
# of a picked code at its predicted drv are used, the rest left. measure: a command
# prefix that takes a round's {code drv} pairs and returns their records. Returns a dict:
# table, records (step 4's, the reused ones included), runs (pairs measured), rounds.
proc trim::gain_search {pmap pred reuse measure} {
    set picked [dict create]
    dict for {i c} $pmap { dict set picked $c 1 }
    set records {}
    foreach r $reuse {
        set c [dict get $r code]
        if {[dict exists $picked $c] && [dict exists $pred $c] && [dict get $r drv] == [dict get $pred $c]} {
            lappend records $r
        }
    }
    set runs 0
    set rounds 0
    while {1} {
        set next [dict get [gain_plan $pmap $pred $records] next]
        if {![llength $next]} { break }
        incr rounds
        set got [{*}$measure $next]
        if {[llength $got] != [llength $next]} {
            error "gain search: round $rounds asked for [llength $next] pairs, got [llength $got] records"
        }
        foreach q $next r $got {
            if {[dict get $r code] != [lindex $q 0] || [dict get $r drv] != [lindex $q 1]} {
                error "gain search: round $rounds asked for code [lindex $q 0] drv [lindex $q 1], got code [dict get $r code] drv [dict get $r drv]"
            }
        }
        set records [concat $records $got]
        incr runs [llength $next]
    }
    return [dict create table [gain_pick_searched $pmap $records] records $records runs $runs rounds $rounds]
}

# Step 5: the table as text: a header naming corner and seed (no date), then 64 lines
# `state vm drv`.
proc trim::table_text {table corner seed} {
    variable nstates
    if {$seed eq ""} { set seed none }
    set out "# guidebeam_phaser trim table corner $corner seed $seed\n"
    for {set i 0} {$i < $nstates} {incr i} {
        lassign [dict get $table $i] c d
        append out "$i $c $d\n"
    }
    return $out
}

proc trim::write_table {path table corner seed} {
    set f [open $path w]
    puts -nonewline $f [table_text $table $corner $seed]
    close $f
}

# Strict reader: the header line, then exactly 64 lines of three plain decimal fields,
# states 0..63 once each, vm 0..127, drv 0..7. Anything else raises an error naming the
# line number and its content. Returns a dict with keys corner, seed, table.
proc trim::parse_table {text {name table}} {
    variable nstates
    set lines [split $text \n]
    # one final newline ends the last line; it is not an extra line
    if {[llength $lines] > 0 && [lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} { error "$name: empty" }
    set head [lindex $lines 0]
    if {![regexp {^# guidebeam_phaser trim table corner (\S+) seed (\S+)$} $head -> corner seed]} {
        error "$name line 1: not a table header: '$head'"
    }
    set table [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set fields [split $line " "]
        if {[llength $fields] != 3} {
            error "$name line $n: want 'state vm drv': '$line'"
        }
        foreach f $fields what {state vm drv} {
            if {![is_decimal $f]} {
                error "$name line $n: $what is not a plain decimal: '$line'"
            }
        }
        lassign $fields s c d
        if {$s >= $nstates} { error "$name line $n: state out of range 0..[expr {$nstates-1}]: '$line'" }
        if {$c > 127} { error "$name line $n: vm out of range 0..127: '$line'" }
        if {$d > 7} { error "$name line $n: drv out of range 0..7: '$line'" }
        if {[dict exists $table $s]} { error "$name line $n: state $s given twice: '$line'" }
        if {[dict size $table] >= $nstates} { error "$name line $n: more than $nstates entries: '$line'" }
        dict set table $s [list $c $d]
    }
    if {[dict size $table] != $nstates} {
        error "$name line $n: table ends after [dict size $table] entries, want $nstates: '[lindex $lines end]'"
    }
    return [dict create corner $corner seed $seed table $table]
}

proc trim::read_table {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return [parse_table $text $path]
}

# Check a batch of records against its requests and condition.
# requests: list of {seq code drv} in the order they were sent; cond: dict with
# temp (C), vdd (V), itot (expected DAC total, A). Rejects (error naming the record):
# a field that is not a finite number, a count that differs, a request missing or
# duplicated, a read-back off the condition, side currents that do not match the code,
# and a stale record (the previous request's sequence number or read-backs).
# Returns the records, numbers normalised, in request order.
proc trim::check_records {records requests cond} {
    variable rbfields
    variable tol_temp
    variable tol_vdd
    variable tol_share
    variable tol_total
    foreach k {temp vdd itot} {
        if {![dict exists $cond $k]} { error "check: condition lacks $k" }
        set want($k) [real [dict get $cond $k] "condition $k"]
    }
    if {$want(itot) <= 0} { error "check: expected DAC total $want(itot) is not positive" }
    if {[llength $records] != [llength $requests]} {
        error "check: [llength $records] records for [llength $requests] requests"
    }
    # requests by sequence number, and each one's predecessor
    set req [dict create]
    set prev [dict create]
    set last ""
    foreach q $requests {
        lassign $q s c d
        foreach v [list $s $c $d] what {seq code drv} {
            if {![is_decimal $v]} { error "check: request $what '$v' is not a plain decimal" }
        }
        if {$c > 127 || $d > 7} { error "check: request seq $s code $c drv $d out of range" }
        if {[dict exists $req $s]} { error "check: request seq $s given twice" }
        dict set req $s [list $c $d]
        dict set prev $s $last
        set last $s
    }
    # normalise and index the records
    set bys [dict create]
    foreach r $records {
        set id "record"
        foreach k {seq code drv} {
            if {![dict exists $r $k]} { error "check: $id lacks $k: $r" }
            if {![is_decimal [dict get $r $k]]} {
                error "check: $id $k is not a plain decimal: '[dict get $r $k]' in $r"
            }
        }
        set s [dict get $r seq]
        set id "record seq $s (code [dict get $r code] drv [dict get $r drv])"
        if {[dict get $r code] > 127 || [dict get $r drv] > 7} { error "check: $id out of range" }
        set n [dict create seq $s code [dict get $r code] drv [dict get $r drv]]
        foreach k $rbfields {
            if {![dict exists $r $k]} { error "check: $id lacks $k" }
            dict set n $k [real [dict get $r $k] "check: $id $k"]
        }
        if {![dict exists $req $s]} { error "check: $id answers no request" }
        if {[dict exists $bys $s]} { error "check: $id duplicated" }
        lassign [dict get $req $s] c d
        if {$c != [dict get $n code] || $d != [dict get $n drv]} {
            error "check: $id does not match its request (code $c drv $d)"
        }
        dict set bys $s $n
    }
    foreach s [dict keys $req] {
        if {![dict exists $bys $s]} { error "check: request seq $s has no record" }
    }
    # read-backs
    set out {}
    foreach s [dict keys $req] {
        set n [dict get $bys $s]
        set id "record seq $s (code [dict get $n code] drv [dict get $n drv])"
        set p [dict get $prev $s]
        if {$p ne "" && [dict get $n rseq] == $p} {
            error "check: $id is stale: it reads back the previous request's sequence number $p"
        }
        if {[dict get $n rseq] != $s} {
            error "check: $id reads back sequence number [dict get $n rseq]"
        }
        if {$p ne ""} {
            set q [dict get $bys $p]
            set same 1
            foreach k [lrange $rbfields 1 end] {
                if {[dict get $n $k] != [dict get $q $k]} { set same 0; break }
            }
            if {$same} { error "check: $id is stale: its read-backs equal the previous record's" }
        }
        if {abs([dict get $n temp] - $want(temp)) > $tol_temp} {
            error "check: $id reads back temperature [dict get $n temp] C, want $want(temp) C"
        }
        if {abs([dict get $n vdd] - $want(vdd)) > $tol_vdd} {
            error "check: $id reads back v(vdd) [dict get $n vdd] V, want $want(vdd) V"
        }
        set ii [dict get $n ii]
        set iq [dict get $n iq]
        set tot [expr {$ii + $iq}]
        if {abs($tot - $want(itot)) > $tol_total * $want(itot)} {
            error "check: $id DAC total [format %.4g $tot] A, want [format %.4g $want(itot)] A within [expr {$tol_total*100}]%"
        }
        set a [expr {[dict get $n code] & 31}]
        set share [expr {$ii / $tot}]
        if {abs($share - $a / 31.0) > $tol_share} {
            error "check: $id I-side share [format %.4f $share] does not match a/31 = [format %.4f [expr {$a/31.0}]]"
        }
        lappend out $n
    }
    return $out
}

# Step 6 canary: records of the table applied at the build condition must reproduce
# step 4's records of the same code and drv (2.44 GHz) within 0.01 deg and 0.001 dB.
# Errors name the first state that does not.
proc trim::canary {table applied step4} {
    variable tol_canary_deg
    variable tol_canary_db
    set ref [dict create]
    foreach r $step4 { dict set ref [list [dict get $r code] [dict get $r drv]] $r }
    set bystate [by_state $table $applied]
    dict for {i r} $bystate {
        set key [list [dict get $r code] [dict get $r drv]]
        if {![dict exists $ref $key]} { error "canary: state $i code/drv $key was not measured in step 4" }
        set q [dict get $ref $key]
        set dp [expr {abs([wrap [expr {[dict get $r p244] - [dict get $q p244]}]])}]
        set dg [expr {abs([dict get $r g244] - [dict get $q g244])}]
        if {$dp > $tol_canary_deg || $dg > $tol_canary_db} {
            error "canary: state $i (code [lindex $key 0] drv [lindex $key 1]) gives [format %.4f [dict get $r p244]] deg [format %.5f [dict get $r g244]] dB, step 4 gave [format %.4f [dict get $q p244]] deg [format %.5f [dict get $q g244]] dB"
        }
    }
    return 1
}

# Records of a table in state order: records must hold exactly one record per
# {code drv} of the table. Returns a dict state -> record.
proc trim::by_state {table records} {
    set idx [dict create]
    foreach r $records {
        set key [list [dict get $r code] [dict get $r drv]]
        if {[dict exists $idx $key]} {
            # the same code and drv given twice must agree exactly, else it is ambiguous
            if {[dict get $idx $key] ne $r} { error "code/drv $key measured twice" }
        }
        dict set idx $key $r
    }
    set out [dict create]
    foreach i [lsort -integer [dict keys $table]] {
        set key [dict get $table $i]
        if {![dict exists $idx $key]} { error "state $i: no record for code/drv $key" }
        dict set out $i [dict get $idx $key]
    }
    return $out
}

# Figures at one condition. table: state -> {code drv}; records: one per entry.
# Per frequency: phase error of state i = wrap(phi_i - phi_0 - i*5.625) with phi_0 the
# phase of state 0; RMS over the states; gain error = G_i - mean, RMS; levelled gain =
# mean. Returns a dict: phase_rms gain_rms s21 (worst: max RMS, min mean) and per
# frequency key f (240/244/248) -> {phase_rms gain_rms mean perr gerr}.
proc trim::figures {table records} {
    variable step
    variable freqs
    set bs [by_state $table $records]
    set n [dict size $bs]
    set res [dict create phase_rms -1e300 gain_rms -1e300 s21 1e300]
    foreach f $freqs {
        set phi0 [dict get [dict get $bs 0] p$f]
        set sum 0.0
        dict for {i r} $bs { set sum [expr {$sum + [dict get $r g$f]}] }
        set mean [expr {$sum / $n}]
        set sp 0.0
        set sg 0.0
        set perr {}
        set gerr {}
        dict for {i r} $bs {
            set e [wrap [expr {[dict get $r p$f] - $phi0 - $i * $step}]]
            set g [expr {[dict get $r g$f] - $mean}]
            set sp [expr {$sp + $e * $e}]
            set sg [expr {$sg + $g * $g}]
            lappend perr $e
            lappend gerr $g
        }
        set prms [expr {sqrt($sp / $n)}]
        set grms [expr {sqrt($sg / $n)}]
        dict set res $f [dict create phase_rms $prms gain_rms $grms mean $mean perr $perr gerr $gerr]
        if {$prms > [dict get $res phase_rms]} { dict set res phase_rms $prms }
        if {$grms > [dict get $res gain_rms]} { dict set res gain_rms $grms }
        if {$mean < [dict get $res s21]} { dict set res s21 $mean }
    }
    return $res
}

# Nodeset groups. Each measurement's operating point starts from nodesets taken at a
# representative code of its sign quadrant vm[6:5]: each sign pair's tail whose switch is
# off carries no current and settles slowly unless a nodeset starts it near its value.

# The group of a code: q0..q3, its vm[6:5].
proc trim::nodeset_group {code} {
    if {![is_decimal $code] || $code > 127} { error "nodeset group: code '$code' out of range" }
    return "q[expr {$code >> 5}]"
}

# The code and drv at which a group's nodesets are taken: a = 15 in its quadrant, drv 4.
# Returns {code drv}.
proc trim::nodeset_rep {group} {
    if {![regexp {^q([0-3])$} $group -> q]} { error "nodeset group '$group' is not q0..q3" }
    return [list [expr {($q << 5) | 15}] 4]
}

# .nodeset lines from the `print all` lines of an operating point. Left out: names with
# a # (branch currents and device-internal nodes), the read-back sources seq and tmp,
# and nets within 10 mV of 0 or vdd: the supply, grounds and the logic nets, which the
# code moves between rails and which settle in a few iterations without a nodeset.
proc trim::nodeset_lines {lines vdd} {
    set out {}
    foreach line $lines {
        if {![regexp {^(\S+) = (\S+)\s*$} $line -> name value]} continue
        if {[string first # $name] >= 0 || $name in {seq tmp}} continue
        if {[catch {real $value $name} v]} continue
        if {abs($v) <= 0.01 || abs($v - $vdd) <= 0.01} continue
        lappend out ".nodeset v($name)=$v"
    }
    return $out
}
