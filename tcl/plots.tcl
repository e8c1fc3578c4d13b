# Datasheet plots: tclsh tcl/plots.tcl TRIMDIR P1DBDIR WAKEDIR OUTDIR. The three folders
# are signoff run folders of the trim, p1db and wake benches at one condition; the beam
# comes from the model with model/params_tt.txt and model/table_tt.txt. Writes each
# plot's data and gnuplot script under build/plots and the PNGs into OUTDIR.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl trim.tcl]
source [file join $root tcl model.tcl]
source [file join $root benches p1db_post.tcl]
source [file join $root benches wake_post.tcl]

proc fail {msg} {
    puts stderr "plots: $msg"
    exit 1
}

# carrier::fail prints and exits 0 for the posts; here a missing input must stop the run
proc carrier::fail {msg} { ::fail $msg }

proc write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc gnuplot {work name script} {
    set path [file join $work $name.gp]
    write $path $script
    if {[catch {exec gnuplot $path 2>@1} msg]} { fail "gnuplot $name: $msg" }
}

set term "set terminal png size 560,360 font ',9'"

# ---- phase and gain error per trimmed state --------------------------------------------

proc trim_plot {dir work out} {
    global term
    set path [file join $dir results.md]
    if {![file readable $path]} { fail "missing $path" }
    set data ""
    set n 0
    foreach line [split [read [set f [open $path]]] \n] {
        if {[regexp {^\| ([0-9]+) \| ([0-9]+) \| ([0-9]+) \| (\S+) \| (\S+) \| ([0-9]+) \| (\S+) \|$} $line -> i c d pe ge uc pu]} {
            append data "$i $pe $ge $pu\n"
            incr n
        }
    }
    close $f
    if {$n != 64} { fail "$path: $n state lines, want 64" }
    write [file join $work trim.dat] $data
    gnuplot $work trim "$term
set output '[file join $out trim_states.png]'
set multiplot layout 2,1
set xrange \[-1:64\]
set grid
set key below
set ylabel 'phase error (deg)'
plot '[file join $work trim.dat]' using 1:4 with points pt 6 title 'untrimmed', '' using 1:2 with linespoints pt 7 title 'trimmed'
set xlabel 'state'
set ylabel 'gain error (dB)'
plot '[file join $work trim.dat]' using 1:3 with linespoints pt 7 notitle
unset multiplot
"
}

# ---- output against input power, both bounding pairs --------------------------------

proc p1db_plot {dir work out} {
    global term
    set data ""
    foreach pair {a b} {
        set lv [p1db::levels [file join $dir p1db_$pair.dat]]
        set k 0
        foreach v [dict get $lv vout] {
            append data "[expr {-30 + 2*$k}] [carrier::dbm100 $v]\n"
            incr k
        }
        append data "\n\n"
    }
    write [file join $work p1db.dat] $data
    gnuplot $work p1db "$term
set output '[file join $out compression.png]'
set grid
set key left top
set xlabel 'available input power (dBm, 100 ohm)'
set ylabel 'output power (dBm, 100 ohm)'
plot '[file join $work p1db.dat]' index 0 using 1:2 with linespoints pt 7 title 'code 31, drv 0', '' index 1 using 1:2 with linespoints pt 5 title 'code 15, drv 7'
"
}

# ---- carrier after the enable edge, relative to settled --------------------------------

proc wake_plot {dir work out} {
    global term
    lassign [wake::track [file join $dir wake.dat]] amps ref
    set data ""
    set k 0
    foreach c $amps {
        set t [expr {($k + 1) / $wake::fc * 1e9}]
        if {$t > 100} break
        lassign [carrier::compare $c $ref] db dp
        if {$db < -40} { set db -40 }
        append data "$t $db $dp\n"
        incr k
    }
    write [file join $work wake.dat] $data
    gnuplot $work wake "$term
set output '[file join $out wake.png]'
set multiplot layout 2,1
set grid
set xrange \[0:100\]
set ylabel 'gain vs settled (dB)'
set yrange \[-10:2\]
plot '[file join $work wake.dat]' using 1:2 with lines lw 2 notitle, 0.5 dt 2 notitle, -0.5 dt 2 notitle
set xlabel 'time (ns), enable rises at 20 ns'
set ylabel 'phase vs settled (deg)'
set yrange \[-20:20\]
plot '[file join $work wake.dat]' using 1:3 with lines lw 2 notitle, 3 dt 2 notitle, -3 dt 2 notitle
unset multiplot
"
}

# ---- four-element beam from the model ----------------------------------------------

proc beam_plot {work out} {
    global root term
    set params [file join $root model params_tt.txt]
    if {[catch {model::run_sweep $root $params $work} lines]} { fail $lines }
    if {[catch {model::sweep_records $lines} records]} { fail $records }
    if {[catch {model::read_generated_table [file join $root model table_tt.txt]} tread]} { fail $tread }
    set gains [model::state_gains $records [dict get $tread table]]
    set data ""
    foreach theta {0 30} {
        set w [lmap i [model::steer_states $theta] { dict get $gains $i }]
        set peak 0.0
        for {set i 0} {$i <= 360} {incr i} { set peak [expr {max($peak, [model::af $w [expr {-90 + $i*0.5}]])}] }
        for {set i 0} {$i <= 360} {incr i} {
            set t [expr {-90 + $i*0.5}]
            append data "$t [expr {max(-40.0, 20*log10([model::af $w $t]/$peak))}]\n"
        }
        append data "\n\n"
    }
    write [file join $work beam.dat] $data
    gnuplot $work beam "$term
set output '[file join $out beam.png]'
set grid
set xrange \[-90:90\]
set yrange \[-40:0\]
set xlabel 'angle (deg)'
set ylabel 'array factor (dB)'
plot '[file join $work beam.dat]' index 0 using 1:2 with lines lw 2 title 'steered to 0 deg', '' index 1 using 1:2 with lines lw 2 title 'steered to 30 deg'
"
}

if {[llength $argv] != 4} { fail "usage: tclsh tcl/plots.tcl TRIMDIR P1DBDIR WAKEDIR OUTDIR" }
lassign $argv trimdir p1dbdir wakedir out
set work [file join $root build plots data]
file mkdir $work $out
trim_plot $trimdir $work $out
p1db_plot $p1dbdir $work $out
wake_plot $wakedir $work $out
beam_plot $work $out
