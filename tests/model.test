package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl trim.tcl]
source [file join $root tcl model.tcl]
source [file join $here cases model make_params.tcl]

proc pcase {name} {
    global here
    return [file join $here cases model $name.txt]
}

proc near {a b tol} {
    return [expr {abs($a - $b) <= $tol}]
}

# ---- codes -----------------------------------------------------------------------------------

test codes-1 {the code that puts n units on each pair} -body {
    lmap p {ip in qp qn} { list [model::pair_code $p 0] [model::pair_code $p 5] [model::pair_code $p 31] }
} -result {{0 5 31} {64 69 95} {31 26 0} {63 58 32}}

test codes-2 {each side's pair and unit count, and the round trip} -body {
    set bad 0
    foreach p {ip in qp qn} side {i i q q} {
        for {set n 0} {$n <= 31} {incr n} {
            if {[model::code_pair [model::pair_code $p $n] $side] ne [list $p $n]} { incr bad }
        }
    }
    list [model::code_pair 95 i] [model::code_pair 95 q] [model::code_pair 37 q] $bad
} -result {{in 31} {qp 0} {qn 26} 0}

test codes-3 {pin levels: vm6..vm0 then drv2..drv0} -body {
    dict values [model::pin_levels 69 5 1.8]
} -result {1.8 0.0 0.0 0.0 1.8 0.0 1.8 1.8 0.0 1.8}

# ---- block records ---------------------------------------------------------------------------

# ngspice-like output of one deck: pairs at n = nvalues, as the bench prints it. The
# pair currents follow the code: 10 uA a unit on the pair its sign picks.
proc fake_output {requests {edit {}}} {
    set lines {"Circuit: * fake" "No. of Data Rows : 3"}
    foreach q $requests {
        lassign $q seq code drv
        set a [expr {$code & 31}]
        set v [dict create nf 3 gr0 0.1 gi0 -0.2 gr1 0.11 gi1 -0.21 gr2 0.12 gi2 -0.22 \
            rseq $seq rtemp 27 rvdd 1.8 iip 0 iin 0 iqp 0 iqn 0]
        dict set v [expr {($code & 64) ? "iin" : "iip"}] [expr {$a * 1e-5}]
        dict set v [expr {($code & 32) ? "iqn" : "iqp"}] [expr {(31 - $a) * 1e-5}]
        dict for {pin level} [model::pin_levels $code $drv 1.8] { dict set v $pin $level }
        foreach {s k x} $edit { if {$s == $seq} { dict set v $k $x } }
        lappend lines "@@rec $seq" "Doing analysis at TEMP = 27.000000"
        dict for {k x} $v { lappend lines "$k = $x" }
    }
    return $lines
}

proc fake_requests {codes {drv 4}} {
    set out {}
    set s 100
    foreach c $codes { lappend out [list [incr s] $c $drv] }
    return $out
}

proc check_fake {requests edit} {
    set recs [model::parse_records [fake_output $requests $edit]]
    return [model::check_block $recs $requests {temp 27 vdd 1.8 hi 1.8} {gr0 gi0 gr1 gi1 gr2 gi2}]
}

test block-1 {good records pass and come back as numbers in request order} -body {
    set req [fake_requests {0 5 31 69 95}]
    set out [check_fake $req {}]
    list [llength $out] [dict get [lindex $out 1] code] [dict get [lindex $out 1] gr1] [dict get [lindex $out 3] iin]
} -result {5 5 0.11 5e-5}

test block-2 {the bad records fail, each with its reason} -body {
    set req [fake_requests {0 5 31 69 95}]
    set out {}
    foreach {edit want} {
        {102 rseq 101}          stale
        {103 rtemp 85}          {want 27}
        {103 rvdd 1.62}         {want 1.8}
        {103 nf 1}              {want 3}
        {102 p6 1.8}            {pin p6}
        {102 iin 1e-5}          {sign not applied}
        {102 iip 3e-5}          {does not match a/31}
        {102 iqp 3e-4}          {median}
        {103 gr2 NaN}           {not a finite number}
        {103 gi0 0x1f}          {not a finite number}
    } {
        set r [catch {check_fake $req $edit} msg]
        lappend out [expr {$r == 1 && [string first $want $msg] >= 0}]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1}

test block-3 {a record short of a value, a count off, a missing record fail} -body {
    set req [fake_requests {0 5 31}]
    set lines [lsearch -all -inline -not [fake_output $req] "gi1 = -0.21"]
    set a [catch {model::check_block [model::parse_records $lines] $req {temp 27 vdd 1.8 hi 1.8} {gr0 gi0 gr1 gi1}} m1]
    set b [catch {model::check_block [model::parse_records [fake_output [lrange $req 0 1]]] $req {temp 27 vdd 1.8 hi 1.8} {}} m2]
    list $a [string match *lacks* $m1] $b [string match {*2 records for 3 requests*} $m2]
} -result {1 1 1 1}

test block-4 {a value before the first record, and a name given twice, fail} -body {
    set a [catch {model::parse_records {"gr0 = 1" "@@rec 1"}} m1]
    set b [catch {model::parse_records {"@@rec 1" "gr0 = 1" "gr0 = 2"}} m2]
    list $a $b [string match *twice* $m2]
} -result {1 1 1}

test block-5 {simulator errors are found, a clean run has none} -body {
    list [model::sim_errors {"Circuit: x" "No. of Data Rows : 3" "nf = 3"}] \
        [llength [model::sim_errors {"nf = 3" "Error: no such vector gr0" "doAnalyses: TRAN:  Timestep too small"}]]
} -result {{} 2}

# ---- parameters from records ------------------------------------------------------------------

test extract-1 {pair laws: the I deck fills ip and in, the Q deck qp and qn, by unit count} -body {
    set ri {}
    set rq {}
    foreach p {ip in} { for {set n 0} {$n <= 31} {incr n} {
        lappend ri [dict create code [model::pair_code $p $n] drv 4 gr0 $n gi0 0 gr1 $n gi1 1 gr2 $n gi2 2] } }
    foreach p {qp qn} { for {set n 0} {$n <= 31} {incr n} {
        lappend rq [dict create code [model::pair_code $p $n] drv 4 gr0 [expr {-$n}] gi0 0 gr1 0 gi1 0 gr2 0 gi2 0] } }
    set pp [model::pair_params $ri $rq]
    list [dict get $pp in 7] [lindex [dict get $pp qp 3] 0] [lindex [dict get $pp qn 30] 0]
} -result {{{7 0} {7 1} {7 2}} {-3 0} {-30 0}}

test extract-2 {pair laws: a missing count, a duplicate, the wrong other sign fail} -body {
    set ri {}
    foreach p {ip in} { for {set n 0} {$n <= 31} {incr n} {
        lappend ri [dict create code [model::pair_code $p $n] drv 4 gr0 0 gi0 0 gr1 0 gi1 0 gr2 0 gi2 0] } }
    set rq {}
    foreach p {qp qn} { for {set n 0} {$n <= 31} {incr n} {
        lappend rq [dict create code [model::pair_code $p $n] drv 4 gr0 0 gi0 0 gr1 0 gi1 0 gr2 0 gi2 0] } }
    set a [catch {model::pair_params [lrange $ri 1 end] $rq} m1]
    set b [catch {model::pair_params [concat $ri [lrange $ri 0 0]] $rq} m2]
    set bad [lreplace $ri 5 5 [dict replace [lindex $ri 5] code [expr {5 + 32}]]]
    set c [catch {model::pair_params $bad $rq} m3]
    list $a [string match *missing* $m1] $b [string match *twice* $m2] $c [string match *other* $m3]
} -result {1 1 1 1 1 1}

test extract-3 {ppf and driver parameters, and a missing entry} -body {
    set rp {}
    for {set a 0} {$a <= 31} {incr a} {
        set r [dict create code $a drv 4]
        foreach k {0 1 2} { dict set r hir$k $a; dict set r hii$k $k; dict set r hqr$k 0; dict set r hqi$k 1 }
        lappend rp $r
    }
    set rd {}
    for {set d 0} {$d < 8} {incr d} { lappend rd [dict create code 31 drv $d dr0 $d di0 0 dr1 $d di1 0 dr2 $d di2 -1] }
    set ppf [model::ppf_params $rp]
    set drv [model::driver_params $rd]
    set a [catch {model::ppf_params [lrange $rp 0 30]} m1]
    set b [catch {model::driver_params [lrange $rd 1 end]} m2]
    list [lindex [dict get $ppf 12] 2] [lindex [dict get $drv 6] 2] $a $b
} -result {{12 2 0 1} {6 -1} 1 1}

# ---- parameter file ----------------------------------------------------------------------------

test cases-1 {the parameter cases on disk are the ones make_params.tcl writes} -body {
    set stale {}
    dict for {name text} [pcases::params] {
        set f [open [pcase $name]]
        if {[read $f] ne $text} { lappend stale $name }
        close $f
    }
    set stale
} -result {}

test params-1 {the synthetic file reads, and writes back the same} -body {
    set p [model::read_params [pcase synthetic]]
    set text [model::params_text $p "synthetic channel with a known answer (tests/cases/model/make_params.tcl)"]
    list [dict get $p freq] [lindex [dict get $p pair qn 31] 2] [expr {$text eq [pcases::synthetic]}]
} -result {{2.4 2.44 2.48} {-1.0 0.0} 1}

test params-2 {every garbled parameter file fails in the Tcl reader, naming its line} -body {
    set passed {}
    foreach name [lsort [dict keys [pcases::params]]] {
        if {$name eq "synthetic"} continue
        if {![catch {model::read_params [pcase $name]} msg]} { lappend passed $name }
        if {$name ni {empty missing_freq missing_pair freq_order} && ![string match "*line *" $msg]} { lappend passed "$name: $msg" }
    }
    set passed
} -result {}

test params-3 {a missing parameter file fails} -body {
    list [catch {model::read_params [file join $here cases model no_such_file.txt]} msg] $msg
} -match glob -result {1 {cannot read parameter file *}}

# ---- the model in Icarus -----------------------------------------------------------------------

set workdir [file join $root build tests model]
file mkdir $workdir
set vvp [file join $workdir phaser_model_sweep.vvp]
set compiled [expr {![catch {exec iverilog -g2012 -o $vvp [file join $root model phaser_model.sv] \
    [file join $root model phaser_model_sweep.sv] 2>@1} compile_msg]}]

# run the compiled sweep on a parameter file; returns {status output}
proc vvp_run {args} {
    global vvp
    set status [catch {exec vvp -n $vvp {*}$args 2>@1} out]
    return [list $status $out]
}

test sv-0 {the model and its sweep compile} -body {
    list $compiled [expr {$compiled ? "" : $compile_msg}]
} -result {1 {}}

test sv-1 {known answer: designed phases plus the driver phase, 0 dB at code 31 drv 4} -body {
    lassign [vvp_run +model_params=[pcase synthetic]] status out
    set recs [model::sweep_records [split $out \n]]
    set idx [dict create]
    foreach r $recs { dict set idx [dict get $r code] [dict get $r drv] $r }
    set out {}
    foreach {c d f} {31 4 244  0 4 244  95 4 244  32 4 244  15 7 248  15 7 240  64 0 244} {
        set r [dict get $idx $c $d]
        lappend out [format "%.4f %.4f" [dict get $r g$f] [dict get $r p$f]]
    }
    list $status $out
} -result {0 {{0.0000 0.0000} {0.0000 90.0000} {0.0000 180.0000} {0.0000 -90.0000} {-2.4058 47.8476} {-2.4058 45.8476} {-0.8000 90.0000}}}

test sv-2 {the simulator agrees with the equation at every point} -body {
    lassign [vvp_run +model_params=[pcase synthetic]] status out
    set p [model::read_params [pcase synthetic]]
    set bad 0
    foreach r [model::sweep_records [split $out \n]] {
        foreach k {0 1 2} f {240 244 248} {
            lassign [model::db_deg [model::s21 $p [dict get $r code] [dict get $r drv] $k]] g ph
            if {![near $g [dict get $r g$f] 1e-6] || ![near [model::wrap [expr {$ph - [dict get $r p$f]}]] 0 1e-6]} { incr bad }
        }
    }
    set bad
} -result 0

test sv-3 {every garbled parameter file stops the model with a message} -body {
    set passed {}
    foreach name [lsort [dict keys [pcases::params]]] {
        if {$name eq "synthetic"} continue
        lassign [vvp_run +model_params=[pcase $name]] status out
        if {$status == 0 || ![string match "*phaser_model: *" $out] || [string match "*rec 0 0 0*" $out]} {
            lappend passed $name
        }
    }
    set passed
} -result {}

test sv-4 {no plusarg, and a missing file, stop the model} -body {
    lassign [vvp_run] s1 o1
    lassign [vvp_run +model_params=[file join $here cases model no_such_file.txt]] s2 o2
    list $s1 [string match "*no parameter file*" $o1] $s2 [string match "*cannot read*" $o2]
} -result {1 1 1 1}

test sv-5 {the committed tt parameters and table read, and the model runs on them} -body {
    set p [model::read_params [file join $root model params_tt.txt]]
    set t [model::read_generated_table [file join $root model table_tt.txt]]
    lassign [vvp_run +model_params=[file join $root model params_tt.txt]] status out
    set recs [model::sweep_records [split $out \n]]
    list $status [dict get $t corner] [dict size [dict get $t table]] [llength $recs]
} -result {0 tt 64 1024}

# ---- sweep records and the trim on them --------------------------------------------------------

proc sweep_lines {} {
    set out {}
    foreach k {0 1 2} { for {set d 0} {$d < 8} {incr d} { for {set c 0} {$c < 128} {incr c} {
        lappend out "rec $c $d $k [expr {-0.1 * $d}] [format %.9f [trim::designed_phase $c]]" } } }
    lappend out "sweep points 3072"
    return $out
}

test sweep-1 {sweep records: one a code and drv, with the trim's keys} -body {
    set recs [model::sweep_records [sweep_lines]]
    list [llength $recs] [lsort [dict keys [lindex $recs 9]]]
} -result {1024 {code drv g240 g244 g248 p240 p244 p248}}

test sweep-2 {a missing point, a duplicate, NaN, an unfinished sweep fail} -body {
    set lines [sweep_lines]
    set out {}
    foreach edit [list {lreplace $lines 5 5} {linsert $lines 5 [lindex $lines 5]} \
            {lreplace $lines 5 5 "rec 5 0 0 nan 1.0"} {lrange $lines 0 end-1}] {
        lappend out [catch {model::sweep_records [eval $edit]}]
    }
    set out
} -result {1 1 1 1}

test trim-1 {the trim's steps on designed phases pick the untrimmed map's codes} -body {
    set recs [model::sweep_records [sweep_lines]]
    set t [dict get [model::trim_table $recs] table]
    set same 1
    dict for {i e} [trim::untrimmed_map] { if {[lindex [dict get $t $i] 0] != [lindex $e 0]} { set same 0 } }
    list $same [trim::figures $t [model::table_records $recs $t]] 
} -match glob -result {1 {phase_rms * gain_rms * s21 *}}

test trim-2 {gain pick on records whose gain falls 0.1 dB a drv: drv 7 is never best, drv 0 levels} -body {
    set recs [model::sweep_records [sweep_lines]]
    lsort -unique [lmap {i e} [dict get [model::trim_table $recs] table] { lindex $e 1 }]
} -result 0

# ---- ppf figures ---------------------------------------------------------------------------------

proc ppf_with {a h} {
    set ppf [dict create]
    for {set i 0} {$i <= 31} {incr i} { dict set ppf $i [lrepeat 3 {1 0 0 1}] }
    dict set ppf $a [list {1 0 0 1} $h {1 0 0 1}]
    return $ppf
}

test ppf-1 {quadrature error and imbalance at the balanced split, with their signs} -body {
    set ph [expr {92.0 * acos(-1.0) / 180.0}]
    set h [list 1 0 [expr {1.1 * cos($ph)}] [expr {1.1 * sin($ph)}]]
    set f [model::ppf_figures [ppf_with 15 $h]]
    set ph [expr {88.0 * acos(-1.0) / 180.0}]
    set g [model::ppf_figures [ppf_with 16 [list 1.1 0 [expr {cos($ph)}] [expr {sin($ph)}]]]]
    list [format %.4f [dict get $f quad_err_deg]] [format %.4f [dict get $f imbalance_db]] \
        [format %.4f [dict get $g quad_err_deg]] [format %.4f [dict get $g imbalance_db]]
} -result {2.0000 0.8279 -2.0000 -0.8279}

test ppf-2 {an unbalanced split (a = 0) does not enter the figures} -body {
    set f [model::ppf_figures [ppf_with 0 {1 0 0 2}]]
    list [dict get $f quad_err_deg] [dict get $f imbalance_db]
} -result {0.0 0.0}

# ---- beams -------------------------------------------------------------------------------------------

proc steered {theta} {
    set w {}
    for {set k 0} {$k < 4} {incr k} {
        set p [expr {-$k * acos(-1.0) * sin($theta * acos(-1.0) / 180.0)}]
        lappend w [list [expr {cos($p)}] [expr {sin($p)}]]
    }
    return $w
}

test rng-1 {splitmix64 from seed 0 gives its published first outputs} -body {
    set s 0
    list [format %016llx [model::rng_next s]] [format %016llx [model::rng_next s]] [format %016llx [model::rng_next s]]
} -result {e220a8397b1dcdaf 6e789e6aa1b965f4 06c45d188009454f}

test rng-2 {the Gaussian draws: mean 0 and sigma 1 over 20000, the same for the same seed} -body {
    set s 7
    set sum 0.0
    set ss 0.0
    for {set i 0} {$i < 20000} {incr i} {
        set x [model::rng_gauss s]
        set sum [expr {$sum + $x}]
        set ss [expr {$ss + $x * $x}]
    }
    set mean [expr {$sum / 20000}]
    set sd [expr {sqrt($ss / 20000 - $mean * $mean)}]
    set a 3
    set b 3
    list [near $mean 0 0.03] [near $sd 1 0.03] [expr {[model::rng_gauss a] == [model::rng_gauss b]}]
} -result {1 1 1}

test steer-1 {states for each angle, with the sign of the progression} -body {
    list [model::steer_states 0] [model::steer_states 30] [model::steer_states -30] [model::steer_states 15]
} -result {{0 0 0 0} {0 48 32 16} {0 16 32 48} {0 56 47 39}}

test beam-1 {a uniform array: peak at broadside, first sidelobe -11.30 dB} -body {
    set b [model::beam [steered 0]]
    list [format %.4f [dict get $b peak_deg]] [format %.2f [dict get $b sidelobe_db]]
} -result {0.0000 -11.30}

test beam-2 {steered to 30 and to -20 deg, the peak lands there} -body {
    list [format %.4f [dict get [model::beam [steered 30]] peak_deg]] \
        [format %.4f [dict get [model::beam [steered -20]] peak_deg]]
} -result {30.0000 -20.0000}

test beam-3 {at 45 deg the largest lobe outside the main one is the grating lobe's edge at -90} -body {
    format %.2f [dict get [model::beam [steered 45]] sidelobe_db]
} -result -5.31

test beam-4 {a tapered array: lower sidelobes than the uniform one} -body {
    set w [lmap x [steered 0] t {0.5 1 1 0.5} { list [expr {$t * [lindex $x 0]}] [expr {$t * [lindex $x 1]}] }]
    expr {[dict get [model::beam $w] sidelobe_db] < -14.0}
} -result 1

test trials-1 {trials with no error give the error-free beam; with error, the seed fixes them} -body {
    set gains [dict create]
    for {set i 0} {$i < 64} {incr i} {
        set p [expr {$i * 5.625 * acos(-1.0) / 180.0}]
        dict set gains $i [list [expr {cos($p)}] [expr {sin($p)}]]
    }
    set r0 [model::beam_trials $gains {0 30} 2 1 0.0 0.0]
    set r1 [model::beam_trials $gains {30} 3 5 2.0 0.25]
    set r2 [model::beam_trials $gains {30} 3 5 2.0 0.25]
    list [lmap r $r0 { format %.3f [dict get $r pointing_err_deg] }] [expr {$r1 eq $r2}] \
        [lmap r $r1 { dict get $r seed }] \
        [expr {[dict get [lindex $r1 0] peak_deg] != [dict get [lindex $r1 1] peak_deg]}]
} -result {{0.000 0.000 0.000 0.000} 1 {5 6 7} 1}

test worst-1 {the worst pointing error and sidelobe, whatever the order of the trials} -body {
    set rs [list \
        [dict create seed 1 steer_deg 0 pointing_err_deg 0.2 sidelobe_db -10.0] \
        [dict create seed 2 steer_deg 15 pointing_err_deg 0.7 sidelobe_db -11.0] \
        [dict create seed 3 steer_deg 30 pointing_err_deg 0.1 sidelobe_db -9.5] \
        [dict create seed 4 steer_deg 0 pointing_err_deg 0.7 sidelobe_db -9.5]]
    set a [model::beam_worst $rs]
    set b [model::beam_worst [lreverse $rs]]
    list [dict get $a pointing seed] [dict get $a sidelobe seed] [expr {$a eq $b}]
} -result {2 3 1}

test worst-2 {no trials fail} -body {
    catch {model::beam_worst {}}
} -result 1

cleanupTests
