package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl trim.tcl]
source [file join $here cases synthetic.tcl]
source [file join $here cases make_tables.tcl]

# Minimal records for the pick tests: code, drv and 2.44 GHz gain and phase only.
proc mini {code drv g p} {
    return [dict create code $code drv $drv g244 $g p244 $p]
}

# ---- angles and the untrimmed map ---------------------------------------------------

test wrap-1 {wrap into (-180, 180]} -body {
    lmap x {0 180 -180 190 -190 540 -540 359.5 -359.5 720} { trim::wrap $x }
} -result {0.0 180.0 180.0 -170.0 170.0 180.0 180.0 -0.5 0.5 0.0}

test designed-1 {designed phases of the axis codes} -body {
    lmap c {31 0 95 32 15} { format %.4f [trim::designed_phase $c] }
} -result {0.0000 90.0000 180.0000 -90.0000 46.8476}

test untrimmed-1 {untrimmed map: nearest designed phase, ties to the lower code, drv 4} -body {
    set m [trim::untrimmed_map]
    list [dict size $m] [dict get $m 0] [dict get $m 16] [dict get $m 32] [dict get $m 48] \
        [lsort -unique [lmap {i e} $m { lindex $e 1 }]]
} -result {64 {31 4} {0 4} {95 4} {32 4} 4}

# ---- known answer -----------------------------------------------------------------

test known-1 {synthetic channel with per-driver-code phase offsets gives the known table} -body {
    set expect [synth::build 10.0]
    lassign [synth::run] pred table
    expr {$table eq $expect}
} -result 1

test known-2 {levelling prediction of the synthetic channel: drv = 7 - k} -body {
    synth::build 10.0
    lassign [synth::run] pred table
    list [dict get $pred 31] [dict get $pred [expr {31 ^ 64}]] [dict get $pred 68] [dict get $pred 105]
} -result {7 4 4 1}

test dr6-1 {picking at drv 4 gives a different, worse table} -body {
    set expect [synth::build 10.0]
    lassign [synth::run identity 1] pred wrong
    set ndiff 0
    dict for {i e} $wrong { if {$e ne [dict get $expect $i]} { incr ndiff } }
    list [expr {$ndiff >= 16}] [expr {[synth::phase_rms $wrong] > [synth::phase_rms $expect] + 0.5}] \
        [expr {[synth::phase_rms $expect] < 0.2}]
} -result {1 1 1}

test known-3 {known table in reverse record order} -body {
    set expect [synth::build 10.0]
    lassign [synth::run reverse] pred table
    expr {$table eq $expect}
} -result 1

test wrap-2 {wrap-around: phi0 at 179 deg, state 1's target 184.625 reads -175.375} -body {
    set expect [synth::build 179.0]
    lassign [synth::run] pred table
    lassign [synth::run reverse] pred2 table2
    list [expr {$table eq $expect}] [expr {$table2 eq $expect}] [expr {[synth::phase_rms $table] < 0.2}]
} -result {1 1 1}

test wrap-3 {wrap-around: a target at 180 takes the code at -179.75, not 179.5} -body {
    # phi0 = 0 (code 31); state 32's target is 180
    set r [list [mini 31 4 0 0.0] [mini 5 4 0 179.5] [mini 9 4 0 -179.75]]
    list [dict get [trim::phase_pick $r] 32] [dict get [trim::phase_pick [lreverse $r]] 32]
} -result {9 9}

# ---- ties and worst-case picks, both orders -----------------------------------------

test tie-1 {phase pick: equal distance above and below -> lower code, both orders} -body {
    # phi0 = 0; state 2's target is 11.25; codes 40 and 12 are 0.5 deg either side
    set r [list [mini 31 4 0 0.0] [mini 12 4 0 11.75] [mini 40 4 0 10.75]]
    list [dict get [trim::phase_pick $r] 2] [dict get [trim::phase_pick [lreverse $r]] 2]
} -result {12 12}

test tie-2 {phase pick: two codes with one vector (0 and 64) -> code 0, both orders} -body {
    set r [list [mini 31 4 0 0.0] [mini 64 4 0 90.0] [mini 0 4 0 90.0]]
    list [dict get [trim::phase_pick $r] 16] [dict get [trim::phase_pick [lreverse $r]] 16]
} -result {0 0}

test tie-3 {phase pick: the reference's twin (63) ties with 31 -> state 0 is 31, both orders} -body {
    set r [list [mini 63 4 0 0.0] [mini 31 4 0 0.0]]
    list [dict get [trim::phase_pick $r] 0] [dict get [trim::phase_pick [lreverse $r]] 0]
} -result {31 31}

# Gain-pick records: every state on code 31 except state 5 on code 7; gains dyadic so
# that distances tie exactly.
proc gainset {g7} {
    set pmap [dict create]
    for {set i 0} {$i < 64} {incr i} { dict set pmap $i [expr {$i == 5 ? 7 : 31}] }
    set r {}
    for {set d 0} {$d < 8} {incr d} {
        lappend r [mini 31 $d [expr {$d * 0.5}] 0.0]
        lappend r [mini 7 $d [lindex $g7 $d] 40.0]
    }
    return [list $pmap $r]
}

test tie-4 {gain pick: equal distance to T -> lower drv, both orders} -body {
    # code 7 is the weakest (largest gain 1.25 = T); code 31 reaches 1.25 from 1.0 and 1.5
    lassign [gainset {-2.25 -2 -1.75 -1.5 -1 0 0.75 1.25}] pmap r
    list [dict get [trim::gain_pick $pmap $r] 0] [dict get [trim::gain_pick $pmap [lreverse $r]] 0] \
        [dict get [trim::gain_pick $pmap $r] 5]
} -result {{31 2} {31 2} {7 7}}

test worst-1 {gain pick: the worst state sets T wherever it stands in the records} -body {
    lassign [gainset {-2.25 -2 -1.75 -1.5 -1 0 0.75 1.25}] pmap r
    set a [trim::gain_pick $pmap $r]
    set b [trim::gain_pick $pmap [lreverse $r]]
    set c [trim::gain_pick $pmap [concat [lrange $r 8 end] [lrange $r 0 7]]]
    list [expr {$a eq $b && $b eq $c}] [dict get $a 1]
} -result {1 {31 2}}

test tie-5 {prediction: equal distance -> lower drv, both orders} -body {
    # code 31 steps 0.5 dB a code; code 3 is the weakest (reaches target 0.5);
    # code 9 predicts -0.75 + 0.5 (d - 4): 0.25 at drv 6 and 0.75 at drv 7, either side of 0.5
    set r31 {}
    for {set d 0} {$d < 8} {incr d} { lappend r31 [mini 31 $d [expr {($d - 4) * 0.5}] 0.0] }
    set r4 [list [mini 31 4 0.0 0.0] [mini 3 4 -1.0 10.0] [mini 9 4 -0.75 20.0]]
    set a [trim::predict $r4 $r31]
    set b [trim::predict [lreverse $r4] [lreverse $r31]]
    list [dict get $a 9] [dict get $b 9] [dict get $a 3] [dict get $a 31]
} -result {6 6 7 5}

# ---- step 4 by search --------------------------------------------------------------

# Gain curves: a dict code -> {gain at drv 0 .. 7}. The measure command answers from
# them and keeps the pairs asked for in ::asked.
proc from_curves {pairs} {
    set out {}
    foreach p $pairs {
        lassign $p c d
        lappend ::asked $p
        lappend out [mini $c $d [lindex [dict get $::curves $c] $d] 0.0]
    }
    return $out
}

# Every code of the curves at all eight drvs, for gain_pick.
proc all_eight {} {
    set out {}
    dict for {c g} $::curves {
        for {set d 0} {$d < 8} {incr d} { lappend out [mini $c $d [lindex $g $d] 0.0] }
    }
    return $out
}

# The search on the curves, reusing a record at each predicted drv.
proc search {pmap pred} {
    set ::asked {}
    set reuse {}
    dict for {c d} $pred { lappend reuse [mini $c $d [lindex [dict get $::curves $c] $d] 0.0] }
    return [trim::gain_search $pmap $pred $reuse from_curves]
}

# Every state on code 31, except state 5 on code 7 and state 9 on code 12.
proc three_codes {} {
    set pmap [dict create]
    for {set i 0} {$i < 64} {incr i} {
        dict set pmap $i [expr {$i == 5 ? 7 : ($i == 9 ? 12 : 31)}]
    }
    return $pmap
}

set lcg 12345
proc uniform {} {
    set ::lcg [expr {(1103515245 * $::lcg + 12345) % 2147483648}]
    return [expr {$::lcg / 2147483648.0}]
}

test search-1 {synthetic channel: the search gives the known table with 111 of 512 runs} -body {
    set expect [synth::build 10.0]
    lassign [synth::run] pred table
    set recp {}
    set s 0
    dict for {c d} $pred { lappend recp [synth::rec [incr s] $c $d] }
    set pmap [trim::phase_pick $recp]
    set found [trim::gain_search $pmap $pred $recp synth::recs]
    list [expr {[dict get $found table] eq $expect}] [expr {[dict get $found table] eq $table}] \
        [dict get $found runs] [dict get $found rounds] [llength [dict get $found records]]
} -result {1 1 111 2 175}

test search-2 {random rising curves and predictions: the search equals gain_pick, with fewer runs} -body {
    set ::lcg 12345
    set bad 0
    set runs 0
    set all 0
    for {set trial 0} {$trial < 200} {incr trial} {
        # gains on a 1/16 dB grid so that distances tie exactly now and then
        set ::curves [dict create]
        set pool {}
        set ncodes [expr {1 + int(20 * [uniform])}]
        for {set k 0} {$k < $ncodes} {incr k} {
            set c [expr {$k * 5 + $trial % 5}]
            set g [expr {-48 + int(48 * [uniform])}]
            set curve {}
            for {set d 0} {$d < 8} {incr d} {
                lappend curve [expr {$g / 16.0}]
                incr g [expr {1 + int(8 * [uniform])}]
            }
            dict set ::curves $c $curve
            lappend pool $c
        }
        set pmap [dict create]
        for {set i 0} {$i < 64} {incr i} { dict set pmap $i [lindex $pool [expr {$i < $ncodes ? $i : int($ncodes * [uniform])}]] }
        set pred [dict create]
        foreach c $pool { dict set pred $c [expr {int(8 * [uniform])}] }
        set found [search $pmap $pred]
        if {[dict get $found table] ne [trim::gain_pick $pmap [all_eight]]} { incr bad }
        incr runs [dict get $found runs]
        incr all [expr {8 * $ncodes}]
    }
    list $bad [expr {$runs < $all / 2}]
} -result {0 1}

test search-3 {ties: equal distance to T -> lower drv, walking up or down, both record orders} -body {
    # T = 1.25 (code 7 at drv 7); code 31 reaches it from 1.0 (drv 2) and 1.5 (drv 3),
    # code 12 from 1.0 (drv 4) and 1.5 (drv 5)
    set ::curves [dict create 31 {0 0.5 1 1.5 2 2.5 3 3.5} 7 {-2.25 -2 -1.75 -1.5 -1 0 0.75 1.25} \
        12 {-1 -0.5 0 0.5 1 1.5 1.75 2}]
    set pmap [three_codes]
    set out {}
    foreach p31 {0 2 3 6} p12 {7 5 4 0} {
        set found [search $pmap [dict create 31 $p31 7 7 12 $p12]]
        set again [trim::gain_pick_searched $pmap [lreverse [dict get $found records]]]
        lappend out [list [dict get $found table 0] [dict get $found table 9] [dict get $found table 5] \
            [dict get $again 0] [dict get $again 9]]
    }
    lsort -unique $out
} -result {{{31 2} {12 4} {7 7} {31 2} {12 4}}}

test search-4 {a prediction off by five codes: the search walks on until T is bracketed} -body {
    set ::curves [dict create 31 {0 0.5 1 1.5 2 2.5 3 3.5} 7 {-2.25 -2 -1.75 -1.5 -1 0 0.75 1.25} \
        12 {-1 -0.5 0 0.5 1 1.125 1.75 2}]
    set pmap [three_codes]
    set a [search $pmap [dict create 31 7 7 7 12 0]]
    set b [search $pmap [dict create 31 0 7 2 12 7]]
    set ex [trim::gain_pick $pmap [all_eight]]
    list [expr {[dict get $a table] eq $ex}] [expr {[dict get $b table] eq $ex}] \
        [dict get $ex 0] [dict get $ex 9] [dict get $a rounds] [dict get $b rounds]
} -result {1 1 {31 2} {12 5} 7 4}

test search-5 {a code whose largest gain is not at drv 7 is measured at all eight and sets T} -body {
    # code 7 peaks at drv 5 (1.25); its drv 7 (0.5) would give T = 0.5 and picks of drv 1
    set ::curves [dict create 31 {0 0.5 1 1.5 2 2.5 3 3.5} 7 {-2.25 -2 -1.75 -1.5 -1 1.25 0.75 0.5} \
        12 {-1 -0.5 0 0.5 1 1.25 1.75 2}]
    set pmap [three_codes]
    set found [search $pmap [dict create 31 2 7 5 12 5]]
    set seven [lsort -integer [lmap p $::asked { expr {[lindex $p 0] == 7 ? [lindex $p 1] : [continue]} }]]
    list [expr {[dict get $found table] eq [trim::gain_pick $pmap [all_eight]]}] [dict get $found table 0] \
        [dict get $found table 5] $seven
} -result {1 {31 2} {7 5} {0 1 2 3 4 6 7}}

test search-6 {a fall met on the walk down: that code is measured at all eight} -body {
    # code 12 falls from drv 3 (1.5) to drv 4 (1.375); T = 1.25 from code 7
    set ::curves [dict create 31 {0 0.5 1 1.5 2 2.5 3 3.5} 7 {-2.25 -2 -1.75 -1.5 -1 0 0.75 1.25} \
        12 {-1 -0.5 0 1.5 1.375 1.75 2 2.5}]
    set pmap [three_codes]
    set found [search $pmap [dict create 31 2 7 7 12 4]]
    set twelve [lsort -integer [lmap p $::asked { expr {[lindex $p 0] == 12 ? [lindex $p 1] : [continue]} }]]
    list [expr {[dict get $found table] eq [trim::gain_pick $pmap [all_eight]]}] [dict get $found table 9] $twelve
} -result {1 {12 4} {0 1 2 3 5 6 7}}

test search-7 {only records of a picked code at its predicted drv are reused} -body {
    set ::curves [dict create 31 {0 0.5 1 1.5 2 2.5 3 3.5} 7 {-2.25 -2 -1.75 -1.5 -1 0 0.75 1.25} \
        12 {-1 -0.5 0 0.5 1 1.25 1.75 2}]
    set ::asked {}
    set reuse [list [mini 31 3 1.5 0.0] [mini 7 6 0.75 0.0] [mini 12 4 1 0.0] [mini 40 4 9 0.0]]
    set found [trim::gain_search [three_codes] [dict create 31 3 7 7 12 4] $reuse from_curves]
    list [lsort $::asked] [dict get $found runs] [llength [dict get $found records]]
} -result {{{12 5} {12 6} {12 7} {31 2} {31 7} {7 7}} 6 8}

test search-8 {the pick fails while a code lacks drv 7 or T is not bracketed} -body {
    set ::curves [dict create 31 {0 0.5 1 1.5 2 2.5 3 3.5} 7 {-2.25 -2 -1.75 -1.5 -1 0 0.75 1.25} \
        12 {-1 -0.5 0 0.5 1 1.25 1.75 2}]
    set pmap [three_codes]
    set r [dict get [search $pmap [dict create 31 3 7 7 12 4]] records]
    set out {}
    foreach {c d} {31 7 31 2 12 5 7 7} {
        set left [lmap x $r { expr {[dict get $x code] == $c && [dict get $x drv] == $d ? [continue] : $x}}]
        lappend out [catch {trim::gain_pick_searched $pmap $left} m] [string match "gain pick: the search is not done*" $m]
    }
    set out
} -result {1 1 1 1 1 1 1 1}

test search-9 {garbled records fail: NaN, text, twice, a leading zero, a code no state picked} -body {
    set ::curves [dict create 31 {0 0.5 1 1.5 2 2.5 3 3.5} 7 {-2.25 -2 -1.75 -1.5 -1 0 0.75 1.25} \
        12 {-1 -0.5 0 0.5 1 1.25 1.75 2}]
    set pmap [three_codes]
    set r [dict get [search $pmap [dict create 31 3 7 7 12 4]] records]
    set good [trim::gain_pick_searched $pmap $r]
    set out [expr {$good eq [trim::gain_pick $pmap [all_eight]]}]
    foreach {k v want} {g244 NaN {*g244: not a finite number*} g244 abc {*not a finite number*}
            drv 07 {*not a code and a driver code*} code 031 {*not a code and a driver code*}
            drv 8 {*not a code and a driver code*} code 40 {*no state picked code 40*}} {
        set x [lindex $r 0]
        dict set x $k $v
        lappend out [catch {trim::gain_pick_searched $pmap [lreplace $r 0 0 $x]} m] [string match $want $m]
    }
    lappend out [catch {trim::gain_pick_searched $pmap [concat $r [lrange $r 2 2]]} m] [string match "*given twice" $m]
    set x [lindex $r 1]
    dict unset x g244
    lappend out [catch {trim::gain_pick_searched $pmap [lreplace $r 1 1 $x]} m] [string match "*lacks g244*" $m]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test search-10 {a measurement that answers short or another pair fails; a missing prediction fails} -body {
    set ::curves [dict create 31 {0 0.5 1 1.5 2 2.5 3 3.5} 7 {-2.25 -2 -1.75 -1.5 -1 0 0.75 1.25} \
        12 {-1 -0.5 0 0.5 1 1.25 1.75 2}]
    set pmap [three_codes]
    set pred [dict create 31 3 7 7 12 4]
    set out {}
    lappend out [catch {trim::gain_search $pmap $pred {} {apply {{pairs} { lrange [from_curves $pairs] 1 end }}}} m] \
        [string match "gain search: round 1 asked for 5 pairs, got 4 records" $m]
    lappend out [catch {trim::gain_search $pmap $pred {} {apply {{pairs} { lreverse [from_curves $pairs] }}}} m] \
        [string match "gain search: round 1 asked for code 7 drv 7, got code 31 drv 7" $m]
    lappend out [catch {trim::gain_search $pmap [dict remove $pred 12] {} from_curves} m] \
        [string match "gain search: no predicted drv for code 12" $m]
} -result {1 1 1 1 1 1}

# ---- table write and strict read ------------------------------------------------------

proc goodtable {} { return [cases::good_table] }

proc case {name} { return [file join $::here cases tables $name.txt] }

test table-1 {write then read gives the table, corner and seed back} -setup {
    close [file tempfile path trim_table.txt]
} -body {
    trim::write_table $path [goodtable] ss ""
    set r [trim::read_table $path]
    list [expr {[dict get $r table] eq [goodtable]}] [dict get $r corner] [dict get $r seed]
} -cleanup {
    file delete $path
} -result {1 ss none}

test cases-1 {the table cases on disk are the ones make_tables.tcl writes} -body {
    set stale {}
    dict for {name text} [cases::tables] {
        set f [open [case $name]]
        if {[read $f] ne $text} { lappend stale $name }
        close $f
    }
    set stale
} -result {}

test table-2 {table text: header without a date, then state vm drv} -body {
    lrange [split [trim::table_text [goodtable] tt 3] \n] 0 2
} -result {{# guidebeam_phaser trim table corner tt seed 3} {0 31 0} {1 68 1}}

test garbled-1 {short table fails naming the line} -body {
    trim::read_table [case short]
} -returnCodes error -match glob -result {*line 64:*63 entries*}

test garbled-2 {duplicate state fails naming the line} -body {
    trim::read_table [case duplicate_state]
} -returnCodes error -match glob -result {*line 12: state 9 given twice: '9 4 2'}

test garbled-3 {state out of range} -body {
    trim::read_table [case state_range]
} -returnCodes error -match glob -result {*line 12: state out of range*'64 4 2'}

test garbled-4 {vm out of range} -body {
    trim::read_table [case vm_range]
} -returnCodes error -match glob -result {*line 30: vm out of range*'28 128 2'}

test garbled-5 {drv out of range} -body {
    trim::read_table [case drv_range]
} -returnCodes error -match glob -result {*line 30: drv out of range*'28 100 8'}

test garbled-6 {leading zero (031, octal to Tcl) fails} -body {
    trim::read_table [case octal_vm]
} -returnCodes error -match glob -result {*line 2: vm is not a plain decimal: '0 031 0'}

test garbled-7 {hex (0x1f) fails} -body {
    trim::read_table [case hex_vm]
} -returnCodes error -match glob -result {*line 2: vm is not a plain decimal: '0 0x1f 0'}

test garbled-8 {text fails} -body {
    trim::read_table [case text_vm]
} -returnCodes error -match glob -result {*line 40: vm is not a plain decimal*}

test garbled-9 {NaN fails} -body {
    trim::read_table [case nan_drv]
} -returnCodes error -match glob -result {*line 40: drv is not a plain decimal*}

test garbled-10 {leading zero in a state and a drv fail too} -body {
    list [catch {trim::read_table [case octal_state]} a] $a \
        [catch {trim::read_table [case octal_drv]} b] $b
} -match glob -result {1 {*line 3: state is not a plain decimal*} 1 {*line 3: drv is not a plain decimal*}}

test garbled-11 {sign, blank, extra field, tab fail} -body {
    lmap name {sign blank extra_field tab negative leading_space} {
        catch {trim::read_table [case $name]} m
        string match "*line 3:*" $m
    }
} -result {1 1 1 1 1 1}

test garbled-12 {65 entries fail naming the extra line} -body {
    trim::read_table [case extra_entry]
} -returnCodes error -match glob -result {*line 66: state 5 given twice*}

test garbled-13 {a missing header fails} -body {
    trim::read_table [case no_header]
} -returnCodes error -match glob -result {*line 1: not a table header*}

# ---- measurement records ---------------------------------------------------

set cond [dict create temp 27 vdd 1.8 itot 3.1e-3]

# A good batch: codes 10..19 at drv 3, seq 101..110, with its requests.
proc batch {} {
    synth::build 10.0
    set recs {}
    set reqs {}
    set s 100
    for {set c 10} {$c < 20} {incr c} {
        incr s
        lappend reqs [list $s $c 3]
        lappend recs [synth::rec $s $c 3]
    }
    return [list $recs $reqs]
}

# The good batch with field k of record n (0-based) set to v.
proc badfield {n k v} {
    lassign [batch] recs reqs
    set r [lindex $recs $n]
    dict set r $k $v
    lset recs $n $r
    return [list $recs $reqs]
}

test records-1 {a good batch passes, in any order, and comes back in request order} -body {
    lassign [batch] recs reqs
    set a [trim::check_records $recs $reqs $cond]
    set b [trim::check_records [lreverse $recs] $reqs $cond]
    list [llength $a] [expr {$a eq $b}] [lmap r $a { dict get $r seq }]
} -result {10 1 {101 102 103 104 105 106 107 108 109 110}}

test records-2 {NaN in a gain fails naming the record} -body {
    trim::check_records {*}[badfield 3 g244 NaN] $cond
} -returnCodes error -match glob -result {*seq 104 (code 13 drv 3) g244: not a finite number: 'NaN'}

test records-3 {text, inf, hex and a leading-zero code fail} -body {
    lmap {k v} {p240 abc temp inf ii 0x1f vdd -Inf code 013 seq 0x6a} {
        catch {trim::check_records {*}[badfield 2 $k $v] $cond} m
        list $k [string match "*not a*" $m]
    }
} -result {{p240 1} {temp 1} {ii 1} {vdd 1} {code 1} {seq 1}}

test records-12 {a record with a code or drv out of range fails} -body {
    list [catch {trim::check_records {*}[badfield 0 code 128] $cond} a] $a \
        [catch {trim::check_records {*}[badfield 0 drv 8] $cond} b] $b
} -result {1 {check: record seq 101 (code 128 drv 3) out of range} 1 {check: record seq 101 (code 10 drv 8) out of range}}

test records-4 {a missing record fails the count} -body {
    lassign [batch] recs reqs
    trim::check_records [lrange $recs 0 end-1] $reqs $cond
} -returnCodes error -match glob -result {*9 records for 10 requests}

test records-5 {a duplicated record fails, naming it} -body {
    lassign [batch] recs reqs
    trim::check_records [lreplace $recs 4 4 [lindex $recs 3]] $reqs $cond
} -returnCodes error -match glob -result {*record seq 104 (code 13 drv 3) duplicated}

test records-6 {a record that answers another code fails} -body {
    trim::check_records {*}[badfield 5 code 99] $cond
} -returnCodes error -match glob -result {*seq 106 (code 99 drv 3) does not match its request (code 15 drv 3)}

test records-7 {wrong-condition record: temperature off by 0.02 C fails} -body {
    trim::check_records {*}[badfield 6 temp 27.02] $cond
} -returnCodes error -match glob -result {*seq 107 * temperature 27.02 C, want 27.0 C}

test records-8 {wrong-condition record: the build condition read back at the apply condition fails} -body {
    # the apply step at 85 C, 1.62 V whose alter did not take: the record reads 27 C
    lassign [batch] recs reqs
    trim::check_records $recs $reqs [dict create temp 85 vdd 1.62 itot 3.1e-3]
} -returnCodes error -match glob -result {*seq 101 * temperature 27.0 C, want 85.0 C}

test records-9 {wrong-condition record: v(vdd) off by 2 mV fails, 0.5 mV passes} -body {
    list [catch {trim::check_records {*}[badfield 1 vdd 1.802] $cond} m] [string match "*v(vdd) 1.802*" $m] \
        [catch {trim::check_records {*}[badfield 1 vdd 1.8005] $cond}]
} -result {1 1 0}

test records-10 {side currents of another code fail the share check} -body {
    # code 12 (a = 12) reading the currents of a = 14
    trim::check_records {*}[badfield 2 ii [expr {3.1e-3 * 14 / 31.0}]] $cond
} -returnCodes error -match glob -result {*seq 103 (code 12 drv 3)*share*}

test records-11 {a DAC total off by 20 % fails} -body {
    lassign [batch] recs reqs
    set r [lindex $recs 0]
    dict set r ii [expr {[dict get $r ii] * 1.2}]
    dict set r iq [expr {[dict get $r iq] * 1.2}]
    trim::check_records [lreplace $recs 0 0 $r] $reqs $cond
} -returnCodes error -match glob -result {*seq 101 * DAC total*}

test stale-1 {stale record: it reads back the previous request's sequence number} -body {
    trim::check_records {*}[badfield 4 rseq 104] $cond
} -returnCodes error -match glob -result {*seq 105 (code 14 drv 3) is stale: * previous request's sequence number 104}

test stale-2 {stale record: all its read-backs equal the previous record's} -body {
    lassign [batch] recs reqs
    set r [lindex $recs 3]
    dict set r seq 105
    dict set r rseq 105
    dict set r code 14
    # the currents of code 13 fail the share check too; the stale check comes first
    trim::check_records [lreplace $recs 4 4 $r] $reqs $cond
} -returnCodes error -match glob -result {*seq 105 (code 14 drv 3) is stale: its read-backs equal the previous record's}

test stale-3 {a record with another sequence number read back fails} -body {
    trim::check_records {*}[badfield 7 rseq 3] $cond
} -returnCodes error -match glob -result {*seq 108 * reads back sequence number 3.0}

# ---- canary and figures ------------------------------------------------------------

proc canaryset {dp dg} {
    set table [synth::build 10.0]
    set pairs {}
    dict for {i e} $table { lappend pairs $e }
    set step4 [synth::recs $pairs]
    set applied [synth::recs $pairs]
    set r [lindex $applied 17]
    dict set r p244 [expr {[dict get $r p244] + $dp}]
    dict set r g244 [expr {[dict get $r g244] + $dg}]
    return [list $table [lreplace $applied 17 17 $r] $step4]
}

test canary-1 {the canary passes on a reproduced table} -body {
    trim::canary {*}[canaryset 0.005 0.0005]
} -result 1

test canary-2 {the canary fails at 0.02 deg and at 0.002 dB, naming the state} -body {
    list [catch {trim::canary {*}[canaryset 0.02 0]} a] [string match "canary: state 17 *" $a] \
        [catch {trim::canary {*}[canaryset 0 0.002]} b] [string match "canary: state 17 *" $b]
} -result {1 1 1 1}

test figures-1 {figures: a constant phase offset and wrap do not count; gain error is RMS about the mean} -body {
    set table [dict create]
    set recs {}
    for {set i 0} {$i < 64} {incr i} {
        dict set table $i [list $i 0]
        set p [trim::wrap [expr {170.0 + $i * 5.625}]]
        set g [expr {($i % 2) ? -1.5 : -0.5}]
        lappend recs [dict create code $i drv 0 g240 $g p240 $p g244 [expr {$g + 0.25}] p244 $p \
            g248 $g p248 [trim::wrap [expr {$p + ($i == 3 ? 2.0 : 0.0)}]]]
    }
    set f [trim::figures $table $recs]
    list [format %.6f [dict get $f 244 phase_rms]] [format %.6f [dict get $f phase_rms]] \
        [format %.6f [dict get $f gain_rms]] [format %.6f [dict get $f s21]] [format %.4f [dict get $f 244 mean]]
} -result {0.000000 0.250000 0.500000 -1.000000 -0.7500}

# ---- nodeset groups ----------------------------------------------------------------

test nodeset-1 {nodeset groups are the sign quadrants; each is taken at a = 15, drv 4} -body {
    list [lmap c {0 31 32 63 64 95 96 127} { trim::nodeset_group $c }] \
        [lmap g {q0 q1 q2 q3} { trim::nodeset_rep $g }]
} -result {{q0 q0 q1 q1 q2 q2 q3 q3} {{15 4} {47 4} {79 4} {111 4}}}

test nodeset-2 {a code out of range, 031 or a group not q0..q3 fails} -body {
    lmap x {{nodeset_group 128} {nodeset_group 031} {nodeset_group x} {nodeset_rep q4} {nodeset_rep q0d7}} {
        lassign $x p arg
        list [catch {trim::$p $arg} msg] $msg
    }
} -result {{1 {nodeset group: code '128' out of range}} {1 {nodeset group: code '031' out of range}} {1 {nodeset group: code 'x' out of range}} {1 {nodeset group 'q4' is not q0..q3}} {1 {nodeset group 'q0d7' is not q0..q3}}}

test nodeset-3 {nodesets: node voltages off the rails only, at the condition's vdd} -body {
    set lines {
        "xchan.vcm = 8.1000000000e-01" "vdd = 1.6200000000e+00" "xchan.xvm.vm0t = 1.6199990000e+00"
        "xchan.xvm.vm0b = 2.0000000000e-06" "vvm0#branch = -1.0000000000e-09" "m.xchan.x1.m1#body = 3.0000000000e-01"
        "seq = 5.0000000000e+00" "tmp = 2.7000000000e+01" "xchan.xvm.si = nan" "Total iterations = 12"
        "xchan.xdrv.td = 1.7900000000e+00" "ngspice 12 -> print all"
    }
    trim::nodeset_lines $lines 1.62
} -result {{.nodeset v(xchan.vcm)=0.81} {.nodeset v(xchan.xdrv.td)=1.79}}

test code-alters-1 {code and drv bits onto their sources, MSB first, logic high as given} -body {
    trim::code_alters 77 6 1.62
} -result {{alter vvm6 dc=1.62} {alter vvm5 dc=0} {alter vvm4 dc=0} {alter vvm3 dc=1.62} {alter vvm2 dc=1.62} {alter vvm1 dc=0} {alter vvm0 dc=1.62} {alter vdrv2 dc=1.62} {alter vdrv1 dc=1.62} {alter vdrv0 dc=0}}

cleanupTests
