set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl trim.tcl]
source [file join $root tcl netlist.tcl]
source [file join $root tcl model.tcl]

# the pairs' sign switches, by the nets their channels join (an extracted core keeps net
# names; the gates are driven from inside vm_core)
set sign_switches {
    iip {tip si}
    iin {tin si}
    iqp {tqp sq}
    iqn {tqn sq}
}

# beams: element errors assumed for the routing and antenna feed beyond the channel
set beam_angles {0 15 30 45}
set beam_trials 25
set beam_seed 1
set beam_sigma_deg 2.0
set beam_sigma_db 0.25

# bounds by count: lines read from each process
set max_lines_per_run 60
set max_trim_lines 5000

proc fail {msg} {
    global procs
    puts stderr "model: ERROR: $msg"
    # end the processes this bench started, by their ids
    if {[info exists procs]} {
        dict for {name chan} $procs {
            catch { foreach p [pid $chan] { exec kill $p } }
        }
    }
    exit 1
}

proc getenv {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} { fail "environment variable $name is not set" }
    return $env($name)
}

# ---- decks ---------------------------------------------------------------------------------

# ngspice expressions for the four pair currents of vm_core at instance path.
proc pair_probes {netlist path} {
    global sign_switches
    set model sky130_fd_pr__nfet_01v8
    if {[catch {netlist::elements $netlist vm_core} elements]} { fail $elements }
    set out [dict create]
    dict for {name sw} $sign_switches {
        lassign $sw a b
        if {[catch {netlist::mos_required $elements $model * $a $b} found]} { fail "$found in vm_core of $netlist" }
        set terms {}
        foreach x $found { lappend terms "abs([netlist::probe $path [lindex $x 0] $model id])" }
        dict set out $name [join $terms " + "]
    }
    return $out
}

# One measurement's control lines.
proc measure_lines {kind seq code drv hi probes} {
    set out [concat [list "echo @@rec $seq" "alter vseq dc=$seq"] [trim::code_alters $code $drv $hi]]
    lappend out "destroy all" "ac lin 3 2.40e9 2.48e9" "let nf = length(frequency)"
    switch -- $kind {
        ppf {
            lappend out "let hi = v(xchan.ip) - v(xchan.in)" "let hq = v(xchan.qp) - v(xchan.qn)"
            set names {hi hq}
        }
        pairs_i - pairs_q {
            lappend out "let g = v(vmp) - v(vmn)"
            set names {g}
        }
        driver {
            lappend out "let d = (v(rf_outp) - v(rf_outn)) / (v(vmp) - v(vmn))"
            set names {d}
        }
    }
    set printed {nf}
    foreach v $names {
        foreach k {0 1 2} {
            lappend out "let ${v}r$k = real(${v}\[$k\])" "let ${v}i$k = imag(${v}\[$k\])"
            lappend printed ${v}r$k ${v}i$k
        }
    }
    lappend out "print [join $printed]" "setplot op1"
    dict for {name expr} $probes { lappend out "let $name = $expr" }
    lappend out "let rseq = v(seq)" "let rtemp = v(tmp)" "let rvdd = v(vdd)"
    set pins {}
    foreach b {6 5 4 3 2 1 0} { lappend out "let p$b = v(pvm$b)"; lappend pins p$b }
    foreach b {2 1 0} { lappend out "let d$b = v(pdrv$b)"; lappend pins d$b }
    lappend out "print rseq rtemp rvdd [join [dict keys $probes]] [join $pins]"
    return $out
}

# The circuit of each deck. ppf: the channel's fixture, read at the ppf's outputs, so the
# ppf sees the vm_core gates at each unit split. pairs_i, pairs_q: bias, vm_core and the
# driver with the channel load, one side's gates driven 1 V differential on the bias's
# vcm. driver: as pairs_i at code 31, read as output over vm.
proc deck_circuit {kind} {
    global root
    set codes "Ven en 0 {vdd}\n[trim::code_sources]"
    if {$kind eq "ppf"} {
        return ".include [file join $root cells phaser_channel.sp]
.include [file join $root benches fixture.inc]
$codes
* source EMF 1 V, AC only; the AC-coupled inputs keep a DC path through each half
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
"
    }
    if {$kind eq "pairs_q"} {
        set drive "Vip ip vcm dc 0 ac 0
Vin in vcm dc 0 ac 0
Vqp qp vcm dc 0 ac 0.5
Vqn qn vcm dc 0 ac 0.5 180"
    } else {
        set drive "Vip ip vcm dc 0 ac 0.5
Vin in vcm dc 0 ac 0.5 180
Vqp qp vcm dc 0 ac 0
Vqn qn vcm dc 0 ac 0"
    }
    return "Vdd vdd 0 {vdd}
Iref 0 iref 50u
* code inputs through a CMOS driver's 1 kohm, as the fixture
Ren en pen 1k
Rvm6 vm6 pvm6 1k
Rvm5 vm5 pvm5 1k
Rvm4 vm4 pvm4 1k
Rvm3 vm3 pvm3 1k
Rvm2 vm2 pvm2 1k
Rvm1 vm1 pvm1 1k
Rvm0 vm0 pvm0 1k
Rdrv2 drv2 pdrv2 1k
Rdrv1 drv1 pdrv1 1k
Rdrv0 drv0 pdrv0 1k
$codes
Xbias iref pen vbn_dac vbn_d1 vbn_d2 vcm vdd 0 bias
* 1 V differential on one side's gates, on top of vcm
$drive
Xvm ip in qp qn vmp vmn pvm6 pvm5 pvm4 pvm3 pvm2 pvm1 pvm0 vbn_dac vdd 0 vm_core
Xdrv vmp vmn rf_outp rf_outn pdrv2 pdrv1 pdrv0 vbn_d1 vbn_d2 vdd 0 driver
Rload rf_outp rf_outn 100
Cload rf_outp rf_outn 200f
"
}

# Newton stops once its last step is under reltol and vntol; from a near nodeset that
# comes a step early, so the tolerances are the trim bench's.
proc deck_head {kind header netlist nodesets} {
    return "* guidebeam_phaser model bench: $kind (written by benches/model.tcl)
.include $header
.include $netlist
[deck_circuit $kind]
.options keepopinfo
.options reltol=1e-6 vntol=1e-7
[join $nodesets \n]
.control
set num_threads=1
set numdgt=10
"
}

# A deck that prints every node of the circuit at the trim's representative point of
# quadrant q0 (code 15, drv 4): the nodesets of the decks that sweep it.
proc write_op_deck {path kind header netlist hi} {
    set text [deck_head $kind $header $netlist {}]
    append text [join [trim::code_alters {*}[trim::nodeset_rep q0] $hi] \n] "\nop\nprint all\n.endc\n.end\n"
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc write_deck {path kind header netlist requests hi probes nodesets} {
    set text [deck_head $kind $header $netlist $nodesets]
    set saves {v(seq) v(tmp) v(vdd) v(vmp) v(vmn) v(rf_outp) v(rf_outn)}
    if {$kind eq "ppf"} { lappend saves v(xchan.ip) v(xchan.in) v(xchan.qp) v(xchan.qn) }
    foreach b {6 5 4 3 2 1 0} { lappend saves v(pvm$b) }
    foreach b {2 1 0} { lappend saves v(pdrv$b) }
    dict for {k e} $probes {
        foreach v [regexp -all -inline {@[A-Za-z0-9_.]+\[[A-Za-z0-9_]+\]} $e] { lappend saves $v }
    }
    if {$kind eq "ppf"} {
        set saves [lmap s $saves { regsub {^v\((vmp|vmn)\)$} $s {v(xchan.\1)} }]
    }
    append text "save [join $saves]\n"
    foreach q $requests {
        lassign $q seq code drv
        append text [join [measure_lines $kind $seq $code $drv $hi $probes] \n] \n
    }
    append text ".endc\n.end\n"
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# ---- processes -------------------------------------------------------------------------------

# Read a process's output into out(name); on its end, record its exit and start the next
# waiting deck.
proc on_output {name chan limit} {
    global out done procs
    if {[gets $chan line] >= 0} {
        lappend out($name) $line
        if {[llength $out($name)] > $limit} {
            fail "$name: more than $limit lines of output"
        }
        return
    }
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set status 0
    if {[catch {close $chan} msg]} { set status $msg }
    dict unset procs $name
    set done($name) [list $status]
    start_next
}

proc start {name cmd limit errfile} {
    global out procs errfiles
    set out($name) {}
    set errfiles($name) $errfile
    set chan [open "|$cmd 2>[list $errfile]" r]
    fconfigure $chan -blocking 0 -buffering line
    dict set procs $name $chan
    fileevent $chan readable [list on_output $name $chan $limit]
}

# The decks run two at a time beside the child trim: three cores in all.
proc start_next {} {
    global waiting procs
    while {[llength $waiting] && [dict size $procs] < 3} {
        set waiting [lassign $waiting job]
        lassign $job name cmd limit errfile
        start $name $cmd $limit $errfile
    }
}

proc wait_for {name} {
    global done
    while {![info exists done($name)]} { vwait done($name) }
    return [lindex $done($name) 0]
}

# A process's standard error, as lines.
proc errors_of {name} {
    global errfiles
    if {[catch {open $errfiles($name) r} f]} { fail "$name: no standard error file" }
    set lines [split [read $f] \n]
    close $f
    return $lines
}

# ---- main ----------------------------------------------------------------------------------------

proc main {} {
    global root env out waiting procs max_lines_per_run max_trim_lines
    global beam_angles beam_trials beam_seed beam_sigma_deg beam_sigma_db
    set header [file normalize [getenv SIGNOFF_HEADER]]
    set netlist [file normalize [getenv SIGNOFF_NETLIST]]
    set dir [file normalize [getenv SIGNOFF_DIR]]
    set corner [getenv SIGNOFF_CORNER]
    if {[catch {trim::real [getenv SIGNOFF_VDD] SIGNOFF_VDD} vdd]} { fail $vdd }
    if {[catch {trim::real [getenv SIGNOFF_TEMP] SIGNOFF_TEMP} temp]} { fail $temp }
    foreach f [list $header $netlist] {
        if {![file readable $f]} { fail "cannot read $f" }
    }
    set t0 [clock milliseconds]
    set procs [dict create]
    set waiting {}

    # The transistors' trim runs as a child in its own folder while the block decks run.
    # It builds its table at 1.8 V, 27 C and applies it at the header's condition; the
    # model is built and applied at the header's condition, the same at tt.
    set trimdir [file join $dir trim]
    set blockdir [file join $dir blocks]
    file delete -force $trimdir $blockdir
    file mkdir $trimdir $blockdir
    set saved $env(SIGNOFF_DIR)
    set env(SIGNOFF_DIR) $trimdir
    start trim [list [info nameofexecutable] [file join $root benches trim.tcl]] $max_trim_lines [file join $trimdir trim.err]
    set env(SIGNOFF_DIR) $saved

    # block decks at the header's condition
    set f [open [file join $blockdir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\nset noaskquit"
    close $f
    cd $blockdir
    set cond [dict create temp $temp vdd $vdd hi $vdd]
    set seq 0
    set jobs [dict create]
    set req(ppf) {}
    for {set a 0} {$a <= 31} {incr a} { lappend req(ppf) [list [incr seq] $a 4] }
    set req(pairs_i) {}
    foreach p {ip in} {
        for {set n 0} {$n <= 31} {incr n} { lappend req(pairs_i) [list [incr seq] [model::pair_code $p $n] 4] }
    }
    set req(pairs_q) {}
    foreach p {qp qn} {
        for {set n 0} {$n <= 31} {incr n} { lappend req(pairs_q) [list [incr seq] [model::pair_code $p $n] 4] }
    }
    set req(driver) {}
    for {set d 0} {$d < 8} {incr d} { lappend req(driver) [list [incr seq] 31 $d] }
    # Each measurement solves its operating point from scratch: from zero that is gmin
    # stepping, about 360 iterations. Nodesets at code 15, drv 4 of the circuit bring it
    # to 10-30 (more in another sign quadrant). The pairs and driver decks share one DC
    # circuit: their drives differ in AC only.
    foreach kind {ppf pairs_i} {
        set path [file join $blockdir op_$kind.sp]
        write_op_deck $path $kind $header $netlist $vdd
        lappend waiting [list op_$kind [list ngspice -b $path] 2000 [file join $blockdir op_$kind.err]]
    }
    start_next
    foreach kind {ppf pairs_i} {
        set status [wait_for op_$kind]
        set log [open [file join $blockdir op_$kind.log] w]
        puts $log [join $out(op_$kind) \n]
        close $log
        if {$status ne "0"} { fail "op_$kind: ngspice failed: $status (see blocks/op_$kind.log)" }
        set bad [model::sim_errors [concat $out(op_$kind) [errors_of op_$kind]]]
        if {[llength $bad]} { fail "op_$kind: ngspice: [lindex $bad 0] (see blocks/op_$kind.log)" }
        set nodesets($kind) [trim::nodeset_lines $out(op_$kind) $vdd]
        if {[llength $nodesets($kind)] < 20} {
            fail "op_$kind: only [llength $nodesets($kind)] nodesets (see blocks/op_$kind.log)"
        }
    }
    set nodesets(pairs_q) $nodesets(pairs_i)
    set nodesets(driver) $nodesets(pairs_i)
    set values(ppf) {hir0 hii0 hqr0 hqi0 hir1 hii1 hqr1 hqi1 hir2 hii2 hqr2 hqi2}
    set values(pairs_i) {gr0 gi0 gr1 gi1 gr2 gi2}
    set values(pairs_q) $values(pairs_i)
    set values(driver) {dr0 di0 dr1 di1 dr2 di2}
    foreach kind {pairs_i pairs_q ppf driver} {
        set path [file join $blockdir $kind.sp]
        set probes [pair_probes $netlist [expr {$kind eq "ppf" ? "xchan.xvm" : "xvm"}]]
        write_deck $path $kind $header $netlist $req($kind) $vdd $probes $nodesets($kind)
        lappend waiting [list $kind [list ngspice -b $path] [expr {$max_lines_per_run * [llength $req($kind)] + 200}] \
            [file join $blockdir $kind.err]]
    }
    start_next
    foreach kind {pairs_i pairs_q ppf driver} {
        set status [wait_for $kind]
        set log [open [file join $blockdir $kind.log] w]
        puts $log [join $out($kind) \n]
        close $log
        if {$status ne "0"} { fail "$kind: ngspice failed: $status (see blocks/$kind.log)" }
        set bad [model::sim_errors [concat $out($kind) [errors_of $kind]]]
        if {[llength $bad]} { fail "$kind: ngspice: [lindex $bad 0] (see blocks/$kind.log)" }
        if {[catch {model::parse_records $out($kind)} recs]} { fail "$kind: $recs" }
        if {[catch {model::check_block $recs $req($kind) $cond $values($kind)} checked]} { fail "$kind: $checked" }
        set rec($kind) $checked
        puts "model: $kind: [llength $checked] records, read-backs checked"
    }
    set tblocks [expr {([clock milliseconds] - $t0) / 1000.0}]

    # parameters
    if {[catch {
        set params [dict create \
            ppf [model::ppf_params $rec(ppf)] \
            pair [model::pair_params $rec(pairs_i) $rec(pairs_q)] \
            driver [model::driver_params $rec(driver)]]
    } msg]} { fail "parameters: $msg" }
    set ppath [file join $dir params.txt]
    model::write_params $ppath $params "guidebeam_phaser model parameters corner $corner vdd $vdd temp $temp\nmade by benches/model.tcl from block simulations (ngspice, extracted vm_core)"
    if {[catch {model::read_params $ppath} params]} { fail "parameter read-back: $params" }

    # the model's sweep
    if {[catch {model::run_sweep $root $ppath $dir} sweep]} { fail $sweep }
    set f [open [file join $dir sweep.txt] w]
    puts $f [join $sweep \n]
    close $f
    if {[catch {model::sweep_records $sweep} records]} { fail $records }
    # the simulator's answers against the equation
    foreach r $records {
        foreach k {0 1 2} fq {240 244 248} {
            lassign [model::db_deg [model::s21 $params [dict get $r code] [dict get $r drv] $k]] g p
            if {abs($g - [dict get $r g$fq]) > 1e-6 || abs([model::wrap [expr {$p - [dict get $r p$fq]}]]) > 1e-6} {
                fail "sweep: code [dict get $r code] drv [dict get $r drv] at $fq: the model gives [dict get $r g$fq] dB [dict get $r p$fq] deg, the equation $g dB $p deg"
            }
        }
    }

    # the trim's steps on the model's records
    if {[catch {model::trim_table $records} trimmed]} { fail "model trim: $trimmed" }
    set tpath [file join $dir table.txt]
    trim::write_table $tpath [dict get $trimmed table] $corner [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]
    if {[catch {trim::read_table $tpath} tread]} { fail "table read-back: $tread" }
    set table [dict get $tread table]
    set fig [trim::figures $table [model::table_records $records $table]]
    set umap [trim::untrimmed_map]
    set figu [trim::figures $umap [model::table_records $records $umap]]
    set ppf [model::ppf_figures [dict get $params ppf]]

    # beams at 2.44 GHz with the table's states
    set gains [model::state_gains $records $table]
    set beams [model::beam_trials $gains $beam_angles $beam_trials $beam_seed $beam_sigma_deg $beam_sigma_db]
    set worst [model::beam_worst $beams]
    set tmodel [expr {([clock milliseconds] - $t0) / 1000.0}]

    # the transistors' figure
    set status [wait_for trim]
    set log [open [file join $trimdir trim.log] w]
    puts $log [join $out(trim) \n]
    close $log
    if {$status ne "0"} {
        set last [lindex [lsearch -all -inline -not [errors_of trim] {}] end]
        fail "child trim failed: $last (see trim/trim.log and trim/trim.err)"
    }
    set channel ""
    foreach line $out(trim) {
        if {[regexp {^phase_rms_deg = (\S+)$} $line -> v]} { set channel $v }
    }
    if {$channel eq ""} { fail "child trim printed no phase_rms_deg (see trim/trim.log)" }
    if {[catch {trim::real $channel "channel phase_rms_deg"} channel]} { fail $channel }
    set model_rms [dict get $fig phase_rms]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]

    # results.md
    set f [open [file join $dir results.md] w]
    puts $f "# Model result: corner $corner, $vdd V, $temp C\n"
    puts $f "Made by `tclsh benches/model.tcl`: block simulations [format %.1f $tblocks] s, model and beams by [format %.1f $tmodel] s, child trim by [format %.1f $secs] s."
    puts $f "Parameters in params.txt, the model's table in table.txt; the transistors' trim in trim/.\n"
    puts $f "| Frequency (GHz) | model phase RMS trimmed (deg) | untrimmed (deg) | model gain RMS trimmed (dB) | model mean S21 (dB) |"
    puts $f "|---|---|---|---|---|"
    foreach fq {240 244 248} {
        puts $f [format "| %.2f | %.4f | %.4f | %.4f | %.3f |" [expr {$fq / 100.0}] [dict get $fig $fq phase_rms] \
            [dict get $figu $fq phase_rms] [dict get $fig $fq gain_rms] [dict get $fig $fq mean]]
    }
    puts $f [format "\nTrimmed phase RMS, worst frequency: model %.4f deg, transistors %.4f deg." $model_rms $channel]
    puts $f [format "ppf at the balanced split (a = 15, 16), worst frequency: quadrature error %.3f deg, imbalance %.3f dB." \
        [dict get $ppf quad_err_deg] [dict get $ppf imbalance_db]]
    puts $f [format "Beams: %d trials at %s deg, sigma %.2f deg and %.2f dB: worst pointing error %.3f deg (seed %d, %s deg), worst sidelobe %.2f dB (seed %d, %s deg)." \
        $beam_trials [join $beam_angles {, }] $beam_sigma_deg $beam_sigma_db \
        [dict get $worst pointing pointing_err_deg] [dict get $worst pointing seed] [dict get $worst pointing steer_deg] \
        [dict get $worst sidelobe sidelobe_db] [dict get $worst sidelobe seed] [dict get $worst sidelobe steer_deg]]
    close $f

    puts "model: [format %.1f $secs] s; parameters $ppath; table $tpath"
    puts [format "phase_rms_delta_deg = %.4f" [expr {abs($model_rms - $channel)}]]
    puts [format "model_phase_rms_deg = %.4f" $model_rms]
    puts [format "channel_phase_rms_deg = %.4f" $channel]
    puts [format "model_gain_rms_db = %.4f" [dict get $fig gain_rms]]
    puts [format "model_s21_db = %.4f" [dict get $fig s21]]
    puts [format "model_phase_rms_untrimmed_deg = %.4f" [dict get $figu phase_rms]]
    puts [format "model_ppf_quad_err_deg = %.4f" [expr {abs([dict get $ppf quad_err_deg])}]]
    puts [format "model_ppf_imbalance_db = %.4f" [expr {abs([dict get $ppf imbalance_db])}]]
    puts [format "model_beam_pointing_err_deg = %.4f" [dict get $worst pointing pointing_err_deg]]
    puts [format "model_beam_sidelobe_db = %.3f" [dict get $worst sidelobe sidelobe_db]]
}

if {[catch {main} msg]} {
    fail $msg
}
exit 0
