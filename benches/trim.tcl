# The DAC side currents are read back through the sign switches, which are found in
# vm_core by the nets their channels join, whatever drives their gates: an extracted core
# renumbers its devices but keeps the schematic's net names. I side: tip and tin to si;
# Q side: tqp and tqn to sq.
set sign_switches {
    ii {{tip si} {tin si}}
    iq {{tqp sq} {tqn sq}}
}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl trim.tcl]
source [file join $root tcl netlist.tcl]

set build_temp 27.0
set build_vdd 1.8

proc fail {msg} {
    global sim_chan
    puts stderr "trim: ERROR: $msg"
    foreach name [array names sim_chan] { catch {stop_sim $name} }
    exit 1
}

proc getenv {name {empty_ok 0}} {
    global env
    if {![info exists env($name)] || (!$empty_ok && $env($name) eq "")} {
        if {$empty_ok} { return "" }
        fail "environment variable $name is not set"
    }
    return $env($name)
}

# ---- ngspice in pipe mode, one process per nodeset group ------------------------------

proc start_sim {name deck} {
    global sim sim_chan sim_deck sim_first sim_last sim_iters
    incr sim(started)
    set sim_chan($name) [open "|ngspice -p [list $deck] 2>@1" r+]
    fconfigure $sim_chan($name) -buffering line
    set sim_deck($name) $deck
    set sim_first($name) {}
    set sim_last($name) {}
    set sim_iters($name) 0
}

# Send commands to one process, read the answer up to an echoed sentinel. Returns the
# lines; fails on an ngspice error or an end of its output. ngspice.log keeps each
# process's start-up and last exchange only (a whole run's log is megabytes).
proc sim {name cmds} {
    global sim sim_chan sim_first sim_last
    set chan $sim_chan($name)
    set tag "@@END [incr sim(n)]@@"
    set sim_last($name) {}
    foreach c $cmds {
        puts $chan $c
        lappend sim_last($name) "> $c"
    }
    puts $chan "echo $tag"
    flush $chan
    set out {}
    while {1} {
        if {[gets $chan line] < 0} {
            fail "ngspice ($name) ended before answering (see ngspice.log)"
        }
        lappend sim_last($name) $line
        if {[string trim $line] eq $tag} { break }
        # the prompt echoes each command; only its answer is checked
        if {[regexp {^ngspice [0-9]+ ->} $line]} { continue }
        if {[regexp -nocase {error|abort|too small|singular|not available|no such|could not|cannot|can't} $line]} {
            fail "ngspice ($name): [string trim $line] (see ngspice.log)"
        }
        lappend out $line
    }
    if {![llength $sim_first($name)]} { set sim_first($name) $sim_last($name) }
    return $out
}

# Newton iterations since the process's last count, from the lines of `rusage totiter`.
proc newton {name lines} {
    global sim_iters
    set n ""
    foreach line $lines { regexp {^Total iterations = ([0-9]+)\s*$} $line -> n }
    if {$n eq ""} { fail "ngspice ($name): no iteration count" }
    set d [expr {$n - $sim_iters($name)}]
    set sim_iters($name) $n
    return $d
}

proc stop_sim {name} {
    global sim sim_chan sim_deck sim_first sim_last
    catch {
        puts $sim_chan($name) "rusage all"
        puts $sim_chan($name) quit
        flush $sim_chan($name)
        while {[gets $sim_chan($name) line] >= 0} { lappend sim_last($name) $line }
    }
    catch {close $sim_chan($name)}
    unset sim_chan($name)
    catch {
        set f [open $sim(logpath) a]
        puts $f "==== $name: [file tail $sim_deck($name)]"
        puts $f [join $sim_first($name) \n]
        puts $f "... (exchanges between start-up and the last one are not kept)"
        puts $f [join $sim_last($name) \n]
        close $f
    }
}

# ---- nodeset groups -------------------------------------------------------------------

# A condition is a dict: temp, vdd, hi (logic high) and name (build or apply). Processes
# of the current condition by group; those of the previous condition are kept until the
# first group of the new one is solved.
set groups [dict create]
set retired {}

# The commands that set a condition in a process; the deck's own .temp 27 and en at
# 1.8 V are the build condition's.
proc condition_cmds {cond} {
    set cmds {}
    if {[dict get $cond name] ne "build"} { lappend cmds "option temp=[dict get $cond temp]" }
    lappend cmds "alter vdd dc=[dict get $cond vdd]"
    if {[dict get $cond name] ne "build"} { lappend cmds "alter ven dc=[dict get $cond vdd]" }
    return $cmds
}

# Change the running processes' condition. Their nodesets stay good when the supply and
# temperature do not change; otherwise new groups are solved at the new condition.
proc use_condition {cond} {
    global condition groups retired
    if {[info exists condition] && [dict get $cond temp] == [dict get $condition temp]
            && [dict get $cond vdd] == [dict get $condition vdd]} {
        dict for {g name} $groups { sim $name [condition_cmds $cond] }
    } else {
        set retired [concat $retired [dict values $groups]]
        set groups [dict create]
    }
    set condition $cond
}

# The process of a group at the current condition, started on first use. Its nodesets
# are the group's representative operating point, solved in a running process of this
# condition, else in one of the previous condition brought to this one, else in a process
# without nodesets.
proc process_for {group} {
    global condition groups retired dir deck_text saves solves
    if {[dict exists $groups $group]} { return [dict get $groups $group] }
    lassign [trim::nodeset_rep $group] code drv
    set solver ""
    if {[dict size $groups]} {
        set solver [dict get $groups [lindex [lsort [dict keys $groups]] 0]]
    } elseif {[llength $retired]} {
        set solver [lindex $retired 0]
        sim $solver [condition_cmds $condition]
    }
    set bare ""
    if {$solver eq ""} {
        set bare "bare [dict get $condition name]"
        set solver $bare
        start_sim $solver [file join $dir trim.sp]
        sim $solver [concat [list "set num_threads=1" "set numdgt=10" "set noaskquit"] [condition_cmds $condition]]
    }
    # every node is printed once the saves are deleted; a measuring solver gets them back
    set lines [sim $solver [concat [list "delete all"] [trim::code_alters $code $drv [dict get $condition hi]] \
        [list op "print all" "rusage totiter" "save [join $saves]"]]]
    lappend solves [newton $solver $lines]
    set nodesets [trim::nodeset_lines $lines [dict get $condition vdd]]
    if {[llength $nodesets] < 20} {
        fail "only [llength $nodesets] nodesets from the operating point of $group at [dict get $condition name]"
    }
    if {$bare ne ""} { stop_sim $bare }
    foreach name $retired { stop_sim $name }
    set retired {}
    set name "[dict get $condition name] $group"
    set deck [file join $dir "trim_[dict get $condition name]_$group.sp"]
    set f [open $deck w]
    puts $f "$deck_text[join $nodesets \n]\n.end"
    close $f
    start_sim $name $deck
    sim $name [concat [list "set num_threads=1" "set numdgt=10" "set noaskquit" "save [join $saves]"] \
        [condition_cmds $condition]]
    dict set groups $group $name
    return $name
}

# ngspice expressions for the two side currents, from the vm_core of the netlist.
proc side_probes {netlist} {
    global sign_switches
    set model sky130_fd_pr__nfet_01v8
    if {[catch {netlist::elements $netlist vm_core} elements]} { fail $elements }
    set probes [dict create]
    dict for {side switches} $sign_switches {
        set terms {}
        foreach sw $switches {
            lassign $sw a b
            if {[catch {netlist::mos_required $elements $model * $a $b} found]} { fail "$found in vm_core of $netlist" }
            # ngspice gives id as the channel current whichever of the finger's ends the
            # netlist calls its drain, so the fingers add as they are
            foreach x $found {
                lappend terms + "abs([netlist::probe xchan.xvm [lindex $x 0] $model id])"
            }
        }
        dict set probes $side "0 [join $terms]"
    }
    return $probes
}

# One measurement: code, drv at logic high $hi; the sequence source carries seq.
# Measured in its nodeset group's process; its Newton iterations are added to iters.
proc measure_one {seq code drv hi} {
    global probes sim iters
    if {[catch {trim::nodeset_group $code} group]} { fail $group }
    set name [process_for $group]
    set cmds [concat [list "alter vseq dc=$seq"] [trim::code_alters $code $drv $hi]]
    lappend cmds "destroy all" "ac lin 3 2.40e9 2.48e9" \
        "let rb_s = 2*(v(rf_outp)-v(rf_outn))"
    foreach k {0 1 2} {
        lappend cmds "let rb_r$k = real(rb_s\[$k\])" "let rb_i$k = imag(rb_s\[$k\])"
    }
    lappend cmds "print rb_r0 rb_i0 rb_r1 rb_i1 rb_r2 rb_i2" "setplot op1" \
        "let rb_ii = [dict get $probes ii]" "let rb_iq = [dict get $probes iq]" \
        "print v(seq) v(tmp) v(vdd) rb_ii rb_iq" "rusage totiter"
    set got [dict create]
    set lines [sim $name $cmds]
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)\s*$} $line -> k v]} { dict set got $k $v }
    }
    incr sim(count)
    lappend iters [newton $name $lines]
    set rec [dict create seq $seq code $code drv $drv]
    foreach {k name} {rseq v(seq) temp v(tmp) vdd v(vdd) ii rb_ii iq rb_iq} {
        if {![dict exists $got $name]} { fail "measurement seq $seq (code $code drv $drv): no $name" }
        dict set rec $k [dict get $got $name]
    }
    set pi [expr {acos(-1.0)}]
    foreach k {0 1 2} f {240 244 248} {
        foreach n [list rb_r$k rb_i$k] {
            if {![dict exists $got $n]} { fail "measurement seq $seq (code $code drv $drv): no $n" }
        }
        if {[catch {
            set re [trim::real [dict get $got rb_r$k] "seq $seq rb_r$k"]
            set im [trim::real [dict get $got rb_i$k] "seq $seq rb_i$k"]
            dict set rec g$f [expr {20.0 * log10(hypot($re, $im))}]
            dict set rec p$f [expr {atan2($im, $re) * 180.0 / $pi}]
        } msg]} { fail "measurement seq $seq (code $code drv $drv): $msg" }
    }
    return $rec
}

# Measure a batch of {code drv} pairs at a condition and check it.
# cond: temp vdd hi; itot: expected DAC total, or "" to take the batch median.
proc batch {step pairs cond itot} {
    global seqno records_file condition iters
    if {[dict get $cond temp] != [dict get $condition temp] || [dict get $cond vdd] != [dict get $condition vdd]
            || [dict get $cond hi] != [dict get $condition hi]} {
        fail "step $step: asked at [dict get $cond vdd] V, [dict get $cond temp] C; the processes run at [dict get $condition vdd] V, [dict get $condition temp] C"
    }
    set n0 [llength $iters]
    set reqs {}
    set recs {}
    foreach p $pairs {
        lassign $p c d
        incr seqno
        lappend reqs [list $seqno $c $d]
        lappend recs [measure_one $seqno $c $d [dict get $cond hi]]
    }
    if {$itot eq ""} {
        set tots {}
        foreach r $recs {
            if {![catch {expr {[trim::real [dict get $r ii] x] + [trim::real [dict get $r iq] x]}} t]} {
                lappend tots $t
            }
        }
        set tots [lsort -real $tots]
        set itot [expr {[llength $tots] ? [lindex $tots [expr {[llength $tots] / 2}]] : 0}]
    }
    foreach r $recs {
        puts $records_file [format "%-6s %5d %3d %d %s" $step [dict get $r seq] [dict get $r code] [dict get $r drv] \
            [join [lmap k {rseq temp vdd ii iq g240 p240 g244 p244 g248 p248} {dict get $r $k}] " "]]
    }
    flush $records_file
    if {[catch {trim::check_records $recs $reqs [dict create temp [dict get $cond temp] \
            vdd [dict get $cond vdd] itot $itot]} checked]} {
        fail "step $step: $checked"
    }
    set its [lrange $iters $n0 end]
    set newton ""
    if {[llength $its]} {
        set newton "; [format %.1f [expr {[tcl::mathop::+ {*}$its] / double([llength $its])}]] Newton iterations a point\
            (least [tcl::mathfunc::min {*}$its], most [tcl::mathfunc::max {*}$its])"
    }
    puts "trim: step $step: [llength $checked] records at [dict get $cond vdd] V, [dict get $cond temp] C, read-backs checked$newton"
    return [list $checked $itot]
}

# One round of step 4 as its own batch, labelled 4.1, 4.2, ...
proc measure_round {cond itot pairs} {
    global step4_round
    incr step4_round
    return [lindex [batch 4.$step4_round $pairs $cond $itot] 0]
}

# The {code drv} pairs of a table, each once, in state order.
proc table_pairs {table} {
    set seen [dict create]
    set out {}
    dict for {i e} $table {
        if {![dict exists $seen $e]} {
            dict set seen $e 1
            lappend out $e
        }
    }
    return $out
}

proc plain_number {s what} {
    if {[catch {trim::real $s $what} v]} { fail $v }
    return $v
}

# ---- main --------------------------------------------------------------------------

proc main {} {
    global root build_temp build_vdd seqno records_file sim probes step4_round dir deck_text saves iters solves
    global sim_chan
    set header [file normalize [getenv SIGNOFF_HEADER]]
    set netlist [file normalize [getenv SIGNOFF_NETLIST]]
    set dir [file normalize [getenv SIGNOFF_DIR]]
    set vdd [plain_number [getenv SIGNOFF_VDD] SIGNOFF_VDD]
    set temp [plain_number [getenv SIGNOFF_TEMP] SIGNOFF_TEMP]
    set corner [getenv SIGNOFF_CORNER]
    set seed [getenv SIGNOFF_SEED 1]
    foreach f [list $header $netlist [file join $root cells phaser_channel.sp]] {
        if {![file readable $f]} { fail "cannot read $f" }
    }
    file mkdir $dir
    # the header's own .temp and vdd are the apply condition: they must agree
    set fh [open $header r]
    foreach line [split [read $fh] \n] {
        if {[regexp -nocase {^\s*\.temp\s+(\S+)} $line -> t] && abs([plain_number $t ".temp in header"] - $temp) > 1e-9} {
            fail "header .temp $t differs from SIGNOFF_TEMP $temp"
        }
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=\s*(\S+)} $line -> v] && abs([plain_number $v "vdd in header"] - $vdd) > 1e-9} {
            fail "header vdd $v differs from SIGNOFF_VDD $vdd"
        }
    }
    close $fh
    set probes [side_probes $netlist]

    set t0 [clock milliseconds]
    set deck_text "* guidebeam_phaser trim bench (written by benches/trim.tcl)
.include $header
* build condition: 27 C here, and vdd is altered to 1.8 V before the first measurement;
* the header's .temp and vdd are the apply condition
.temp 27
.include $netlist
.include [file join $root cells phaser_channel.sp]
.include [file join $root benches fixture.inc]
Ven en 0 1.8
[trim::code_sources]* EMF vs = 1, AC only; each half is referred to ground, so the AC-coupled inputs keep a
* DC path
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
.options keepopinfo
* Newton stops once its last step is under reltol and vntol. At the defaults the point it
* stops at depends on where it started: up to 0.005 dB on a mismatch seed here, and
* 0.1 deg and 0.02 dB from a near nodeset, which stops a step early. reltol=1e-7 no
* longer converges without gmin stepping.
.options reltol=1e-6 vntol=1e-7
"
    # ngspice reads .spiceinit from its working directory
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\nset noaskquit"
    close $f
    cd $dir

    # Each measurement solves its operating point from scratch, and the vcm regulator
    # makes Newton fail from zero (gmin stepping, about 400 iterations). Nodesets on
    # every node at its nodeset group's representative point, at the condition being
    # measured, bring that to 10-30; they are released before the point converges, so
    # results depend on them only within Newton's tolerances, which the deck tightens.
    # trim.sp, without nodesets, solves the first group's point; trim_COND_GROUP.sp are
    # the groups' decks.
    set f [open [file join $dir trim.sp] w]
    puts $f "$deck_text.end"
    close $f
    set sim(logpath) [file join $dir ngspice.log]
    close [open $sim(logpath) w]
    set sim(n) 0
    set sim(count) 0
    set sim(started) 0
    set iters {}
    set solves {}
    set saves {v(rf_outp) v(rf_outn) v(seq) v(tmp) v(vdd)}
    dict for {k e} $probes {
        foreach v [regexp -all -inline {@[A-Za-z0-9_.]+\[[A-Za-z0-9_]+\]} $e] { lappend saves $v }
    }

    set records_file [open [file join $dir records.txt] w]
    puts $records_file "# step seq code drv rseq temp vdd ii iq g240 p240 g244 p244 g248 p248 (dB, deg)"
    set seqno 0
    set build [dict create temp $build_temp vdd $build_vdd hi $build_vdd name build]
    use_condition $build
    # step 2: 128 codes at drv 4, code 31 at drv 0..7; predict; 128 codes again
    set pairs {}
    for {set c 0} {$c < 128} {incr c} { lappend pairs [list $c 4] }
    lassign [batch 2a $pairs $build ""] rec4 itot_build
    set pairs {}
    for {set d 0} {$d < 8} {incr d} { lappend pairs [list 31 $d] }
    set rec31 [lindex [batch 2b $pairs $build $itot_build] 0]
    set pred [trim::predict $rec4 $rec31]
    set pairs {}
    for {set c 0} {$c < 128} {incr c} { lappend pairs [list $c [dict get $pred $c]] }
    set recp [lindex [batch 2c $pairs $build $itot_build] 0]
    # step 3
    set pmap [trim::phase_pick $recp]
    # step 4: a batch a round; step 2c's records at the predicted drvs are reused
    set step4_round 0
    set runs0 $sim(count)
    set found [trim::gain_search $pmap $pred $recp [list measure_round $build $itot_build]]
    set rec4g [dict get $found records]
    set table [dict get $found table]
    set runs4 [expr {$sim(count) - $runs0}]
    if {$runs4 != [dict get $found runs]} { fail "step 4: [dict get $found runs] pairs asked for, $runs4 ac runs made" }
    puts "trim: step 4: $runs4 ac runs in [dict get $found rounds] rounds, [expr {[llength $rec4g] - $runs4}] records of step 2c reused"
    # step 5: write, then use only what the strict reader gives back
    set tpath [file join $dir table.txt]
    trim::write_table $tpath $table $corner $seed
    if {[catch {trim::read_table $tpath} tread]} { fail "table read-back: $tread" }
    set table [dict get $tread table]
    # step 6: canary at the build condition
    set recc [lindex [batch 6c [table_pairs $table] $build $itot_build] 0]
    if {[catch {trim::canary $table $recc $rec4g} msg]} { fail $msg }
    puts "trim: canary: the table reproduces step 4 at 1.8 V, 27 C"
    set fig_build [trim::figures $table $recc]
    # apply unchanged at the run's supply and temperature
    set apply [dict create temp $temp vdd $vdd hi $vdd name apply]
    use_condition $apply
    lassign [batch 6a [table_pairs $table] $apply ""] reca itot_apply
    set umap [trim::untrimmed_map]
    set recu [lindex [batch 6u [table_pairs $umap] $apply $itot_apply] 0]
    foreach name [lsort [array names sim_chan]] { stop_sim $name }
    close $records_file
    set fig [trim::figures $table $reca]
    set figu [trim::figures $umap $recu]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]

    # results.md: untrimmed beside trimmed, per frequency
    set f [open [file join $dir results.md] w]
    puts $f "# Trim result: corner $corner, seed [expr {$seed eq {} ? {none} : $seed}]\n"
    puts $f "Made by `tclsh benches/trim.tcl` ($sim(count) ac runs, $runs4 of them in step 4, [format %.1f $secs] s). Table"
    puts $f "built at 1.8 V, 27 C, 2.44 GHz; applied unchanged at $vdd V, $temp C.\n"
    puts $f "| Condition | GHz | phase RMS trimmed (deg) | phase RMS untrimmed (deg) | gain RMS trimmed (dB) | gain RMS untrimmed (dB) | mean S21 trimmed (dB) | mean S21 untrimmed (dB) |"
    puts $f "|---|---|---|---|---|---|---|---|"
    foreach fq {240 244 248} {
        set a [dict get $fig $fq]
        set u [dict get $figu $fq]
        puts $f [format "| %s V, %s C | %.2f | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f |" $vdd $temp [expr {$fq / 100.0}] \
            [dict get $a phase_rms] [dict get $u phase_rms] [dict get $a gain_rms] [dict get $u gain_rms] \
            [dict get $a mean] [dict get $u mean]]
    }
    foreach fq {240 244 248} {
        set a [dict get $fig_build $fq]
        puts $f [format "| 1.8 V, 27 C (canary) | %.2f | %.3f | | %.3f | | %.3f | |" [expr {$fq / 100.0}] \
            [dict get $a phase_rms] [dict get $a gain_rms] [dict get $a mean]]
    }
    puts $f [format "\nWorst of the three frequencies at %s V, %s C: phase RMS %.3f deg (untrimmed %.3f), gain RMS %.3f dB (untrimmed %.3f), levelled S21 %.3f dB.\n" \
        $vdd $temp [dict get $fig phase_rms] [dict get $figu phase_rms] [dict get $fig gain_rms] [dict get $figu gain_rms] [dict get $fig s21]]
    set used [dict create]
    dict for {i e} $table { dict incr used [lindex $e 1] }
    puts $f "States at each driver code: [join [lmap d {0 1 2 3 4 5 6 7} {format "drv %d: %d" $d [expr {[dict exists $used $d] ? [dict get $used $d] : 0}]}] {, }].\n"
    puts $f "| State | vm | drv | phase error 2.44 GHz (deg) | gain error 2.44 GHz (dB) | untrimmed vm | untrimmed phase error (deg) |"
    puts $f "|---|---|---|---|---|---|---|"
    set pe [dict get $fig 244 perr]
    set ge [dict get $fig 244 gerr]
    set pu [dict get $figu 244 perr]
    for {set i 0} {$i < 64} {incr i} {
        lassign [dict get $table $i] c d
        puts $f [format "| %d | %d | %d | %.3f | %.3f | %d | %.3f |" $i $c $d [lindex $pe $i] [lindex $ge $i] \
            [lindex [dict get $umap $i] 0] [lindex $pu $i]]
    }
    close $f

    puts "trim: $sim(count) ac runs ($runs4 in step 4) in [format %.1f $secs] s; table $tpath"
    puts [format "trim: %d ngspice processes; %.1f Newton iterations a measured point (%d in all), %d in %d nodeset groups' points" \
        $sim(started) [expr {[tcl::mathop::+ {*}$iters] / double([llength $iters])}] [tcl::mathop::+ {*}$iters] \
        [tcl::mathop::+ {*}$solves] [llength $solves]]
    puts [format "phase_rms_deg = %.4f" [dict get $fig phase_rms]]
    puts [format "gain_rms_db = %.4f" [dict get $fig gain_rms]]
    puts [format "s21_db = %.4f" [dict get $fig s21]]
    puts [format "phase_rms_untrimmed_deg = %.4f" [dict get $figu phase_rms]]
    puts [format "gain_rms_untrimmed_db = %.4f" [dict get $figu gain_rms]]
}

if {[catch {main} msg]} {
    fail "$msg"
}
exit 0
