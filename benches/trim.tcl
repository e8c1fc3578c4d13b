# The DAC side currents are read back through the sign switches, which are found in
# vm_core by the nets their channels join, whatever drives their gates: an extracted core
# renumbers its devices but keeps the schematic's net names. I side: tip and tin to si;
# Q side: tqp and tqn to sq.
set sign_switches {
    ii {{tip si} {tin si}}
    iq {{tqp sq} {tqn sq}}
}

# nets that no code moves: the bias, the polyphase and the block interfaces
set fixed_nets {^(xchan\.(xbias|xppf)\.[a-z0-9_.]+|xchan\.(vcm|vbn_dac|vbn_d1|vbn_d2|ip|in|qp|qn|vmp|vmn)|xchan\.xdrv\.(s1p|s1n|t2|vci)|rf_inp|rf_inn|rf_outp|rf_outn)$}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl trim.tcl]
source [file join $root tcl netlist.tcl]

set build_temp 27.0
set build_vdd 1.8

proc fail {msg} {
    global sim
    puts stderr "trim: ERROR: $msg"
    if {[info exists sim(chan)]} { catch {stop_sim} }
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

# ---- ngspice in pipe mode --------------------------------------------------------

proc start_sim {deck} {
    global sim
    set sim(logpath) [file join [file dirname $deck] ngspice.log]
    set sim(first) {}
    set sim(last) {}
    set sim(chan) [open "|ngspice -p [list $deck] 2>@1" r+]
    fconfigure $sim(chan) -buffering line
    set sim(n) 0
    set sim(count) 0
}

# Send commands, read the answer up to an echoed sentinel. Returns the lines; fails on
# an ngspice error or an end of its output. ngspice.log keeps the start-up and the
# last exchange only (a whole run's log is megabytes).
proc sim {cmds} {
    global sim
    set tag "@@END [incr sim(n)]@@"
    set sim(last) {}
    foreach c $cmds {
        puts $sim(chan) $c
        lappend sim(last) "> $c"
    }
    puts $sim(chan) "echo $tag"
    flush $sim(chan)
    set out {}
    while {1} {
        if {[gets $sim(chan) line] < 0} {
            fail "ngspice ended before answering (see ngspice.log)"
        }
        lappend sim(last) $line
        if {[string trim $line] eq $tag} { break }
        # the prompt echoes each command; only its answer is checked
        if {[regexp {^ngspice [0-9]+ ->} $line]} { continue }
        if {[regexp -nocase {error|abort|too small|singular|not available|no such|could not|cannot|can't} $line]} {
            fail "ngspice: [string trim $line] (see ngspice.log)"
        }
        lappend out $line
    }
    if {$sim(n) == 1} { set sim(first) $sim(last) }
    return $out
}

proc stop_sim {} {
    global sim
    catch {
        puts $sim(chan) "rusage all"
        puts $sim(chan) quit
        flush $sim(chan)
        while {[gets $sim(chan) line] >= 0} { lappend sim(last) $line }
    }
    catch {close $sim(chan)}
    unset sim(chan)
    catch {
        set f [open $sim(logpath) w]
        puts $f [join $sim(first) \n]
        puts $f "... (exchanges between start-up and the last one are not kept)"
        puts $f [join $sim(last) \n]
        close $f
    }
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
proc measure_one {seq code drv hi} {
    global probes sim
    set cmds [list "alter vseq dc=$seq"]
    foreach b {6 5 4 3 2 1 0} {
        lappend cmds "alter vvm$b dc=[expr {(($code >> $b) & 1) ? $hi : 0}]"
    }
    foreach b {2 1 0} {
        lappend cmds "alter vdrv$b dc=[expr {(($drv >> $b) & 1) ? $hi : 0}]"
    }
    lappend cmds "destroy all" "ac lin 3 2.40e9 2.48e9" \
        "let rb_s = 2*(v(rf_outp)-v(rf_outn))"
    foreach k {0 1 2} {
        lappend cmds "let rb_r$k = real(rb_s\[$k\])" "let rb_i$k = imag(rb_s\[$k\])"
    }
    lappend cmds "print rb_r0 rb_i0 rb_r1 rb_i1 rb_r2 rb_i2" "setplot op1" \
        "let rb_ii = [dict get $probes ii]" "let rb_iq = [dict get $probes iq]" \
        "print v(seq) v(tmp) v(vdd) rb_ii rb_iq"
    set got [dict create]
    foreach line [sim $cmds] {
        if {[regexp {^(\S+) = (\S+)\s*$} $line -> k v]} { dict set got $k $v }
    }
    incr sim(count)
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
    global seqno records_file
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
    puts "trim: step $step: [llength $checked] records at [dict get $cond vdd] V, [dict get $cond temp] C, read-backs checked"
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
    global root build_temp build_vdd seqno records_file sim probes fixed_nets step4_round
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
    set deck [file join $dir trim.sp]
    set text "* guidebeam_phaser trim bench (written by benches/trim.tcl)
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
* stops at depends on where it started: up to 0.005 dB on a mismatch seed here.
* reltol=1e-7 no longer converges without gmin stepping.
.options reltol=1e-6 vntol=1e-7
"
    # ngspice reads .spiceinit from its working directory
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\nset noaskquit"
    close $f
    cd $dir

    # Each measurement solves its operating point from scratch, and the vcm regulator
    # makes Newton fail from zero (gmin stepping, about 270 iterations). Nodesets at the
    # build condition's values on the nets that no code moves bring that to about 30;
    # they are released before the point converges, so results depend on them only
    # within Newton's tolerances.
    set f [open $deck w]
    puts $f "$text.end"
    close $f
    start_sim $deck
    set nodesets {}
    foreach line [sim [list "alter vdd dc=$build_vdd" op "print all"]] {
        if {[regexp {^(\S+) = (\S+)\s*$} $line -> name value] && [regexp $fixed_nets $name]
                && ![catch {trim::real $value $name} v]} {
            lappend nodesets ".nodeset v($name)=$v"
        }
    }
    stop_sim
    if {[llength $nodesets] < 20} { fail "only [llength $nodesets] nodesets from the first operating point" }
    set f [open $deck w]
    puts $f "$text[join $nodesets \n]\n.end"
    close $f

    set records_file [open [file join $dir records.txt] w]
    puts $records_file "# step seq code drv rseq temp vdd ii iq g240 p240 g244 p244 g248 p248 (dB, deg)"
    set seqno 0
    start_sim $deck
    set saves {v(rf_outp) v(rf_outn) v(seq) v(tmp) v(vdd)}
    dict for {k e} $probes {
        foreach v [regexp -all -inline {@[A-Za-z0-9_.]+\[[A-Za-z0-9_]+\]} $e] { lappend saves $v }
    }
    sim [list "set num_threads=1" "set numdgt=10" "set noaskquit" "save [join $saves]" \
        "alter vdd dc=$build_vdd"]

    set build [dict create temp $build_temp vdd $build_vdd hi $build_vdd]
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
    sim [list "option temp=$temp" "alter vdd dc=$vdd" "alter ven dc=$vdd"]
    set apply [dict create temp $temp vdd $vdd hi $vdd]
    lassign [batch 6a [table_pairs $table] $apply ""] reca itot_apply
    set umap [trim::untrimmed_map]
    set recu [lindex [batch 6u [table_pairs $umap] $apply $itot_apply] 0]
    stop_sim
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
