# tests/use.tcl -- the read as the column is used (issue 21): the scripts behind the supply bounce (flow/rails.tcl,
# flow/rails.py, flow/bounce_replay.tcl) stop with one line (exit 2) and write nothing when their input is
# missing or garbled, and the replayed supply is the recorded one. Sourced by tests/run.tcl (uses its t, run,
# root, tmp).

# ---- flow/rails.tcl: the wires' resistance from the GDS ------------------------------------------------
# each case: exit 2, one "error:" line, no rails_*.txt in a fresh output folder
proc rails_case {name env_py} {
    global root tmp
    set d [file join $tmp rails_$name]; file delete -force $d; file mkdir $d
    set old [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]
    if {$env_py eq "-"} { unset -nocomplain ::env(PYTHON_EXE) } else { set ::env(PYTHON_EXE) $env_py }
    lassign [run tclsh [file join $root flow rails.tcl] $d] rc out
    if {$old eq ""} { unset -nocomplain ::env(PYTHON_EXE) } else { set ::env(PYTHON_EXE) $old }
    set left [glob -nocomplain -directory $d rails_*]
    if {$rc == 2 && [llength [split [string trim $out] \n]] == 1 && [string match "error: *" $out] && ![llength $left]} { return ok }
    return "rc=$rc, [llength $left] file(s) left: $out"
}
# a stand-in for the python that runs flow/rails.py: prints TEXT and exits CODE
proc fake_py {name text code} {
    global tmp
    set f [file join $tmp rails_py_$name.sh]
    set h [open $f w]; puts $h "#!/bin/sh\ncat <<'EOF'\n$text\nEOF\nexit $code"; close $h
    file attributes $f -permissions 0755
    return $f
}
t "flow/rails.tcl stops with one line and writes no result without PYTHON_EXE" { rails_case nopy - }
t "flow/rails.tcl stops with one line and writes no result when rails.py crashes (exit 1)" {
    rails_case crash [fake_py crash "Traceback (most recent call last):" 1]
}
t "flow/rails.tcl stops with one line and writes no result on a line of rails.py it cannot parse" {
    rails_case garbled [fake_py garbled "wire vrail_e Metal3 length=five" 0]
}
t "flow/rails.tcl stops with one line and writes no result when rails.py prints nothing (exit 0)" {
    rails_case silent [fake_py silent "" 0]
}
t "flow/rails.tcl: every corner's file holds each resistance the bounce bench reads, positive, and names its inputs (the GDS, the kit's extraction rules)" {
    set bad {}
    foreach c {tt ss ff tt_lv tt_hv fs sf ss_cold ff_hot} {
        set f [file join $root build array16 rails_$c.txt]
        if {![file exists $f]} { lappend bad "no rails_$c.txt"; continue }
        set r [obra::read_results $f]
        foreach k $obra::rails_keys {
            if {![dict exists $r $k] || [dict get $r $k] <= 0} { lappend bad "$c $k" }
        }
        set t [obra::read_file $f]
        foreach w {build/array16/array16.gds build/bitcell/bitcell.gds ihp-sg13g2-extract.tech flow/rails.py} {
            if {[string first $w $t] < 0} { lappend bad "rails_$c.txt does not name $w" }
        }
    }
    # the slow corner takes the kit's high-end resistances, the fast one the low-end ones
    set rs [obra::read_results [file join $root build array16 rails_ss.txt]]
    set rf [obra::read_results [file join $root build array16 rails_ff.txt]]
    set rt [obra::read_results [file join $root build array16 rails_tt.txt]]
    foreach k {r_vrail r_gjunc_e r_gstrap_mid} {
        if {!([dict get $rs $k] > [dict get $rt $k] && [dict get $rt $k] > [dict get $rf $k])} { lappend bad "$k not ss > tt > ff" }
    }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}

# ---- flow/bounce_replay.tcl: the worst amplifier's supply, replayed -----------------------------------
# a stand-in column_bounce result and its run folder's bounce_wave.txt (WAVE: the file's text)
proc replay_case {name figs wave} {
    global root tmp
    set d [file join $tmp replay_$name]; file delete -force $d; file mkdir [file join $d run]
    set h [open [file join $d run bounce_wave.txt] w]; puts -nonewline $h $wave; close $h
    set res [file join $d column_bounce_tt.txt]
    set h [open $res w]; puts $h "# column_bounce corner=tt (a test's stand-in)\n# rundir [obra::relpath [file join $d run]]"
    dict for {k v} $figs { puts $h "$k $v" }
    close $h
    set out [file join $d bounce_sup_tt.spice]
    lassign [run tclsh [file join $root flow bounce_replay.tcl] $res $out] rc msg
    list $rc $msg [file exists $out] $out
}
# a recorded window: 1.2 V and 0 V with a 10 mV dip 0.5 ns after the release (trel 1 ns), to the bench's end
proc wave_text {{tend 6.5e-9} {cols 8} {bad ""}} {
    set t ""
    for {set i 0} {$i <= 650} {incr i} {
        set tt [expr {$i*1e-11}]
        if {$tt > $tend} break
        set dip [expr {abs($tt - 1.5e-9) < 0.1e-9 ? 0.01 : 0.0}]
        set row [list $tt [expr {1.2 - $dip}] $tt [expr {0.0 + $dip/2}] $tt 1.2 $tt 0.0]
        set row [lrange $row 0 [expr {$cols - 1}]]
        if {$bad ne "" && $i == 300} { lset row 1 $bad }
        append t [join $row " "] \n
    }
    return $t
}
set rfigs {trel_ps 1000 bounce_col 0 bounce_pat 0 bounce_mv 10}
t "flow/bounce_replay.tcl replays the recorded supply: the dip 0.5 ns after the release lands p_rst + 0.5 ns into the cycle, against the VSS pin, each source repeating every cycle" {
    lassign [replay_case good $rfigs [wave_text]] rc msg made out
    if {$rc != 0 || !$made} { return "rc=$rc: $msg" }
    set t [obra::read_file $out]
    set bad {}
    foreach src {VSA VGS VDD} node {vsa gsa vdd} {
        if {![regexp "\n$src $node vss PWL\\(" "\n$t"]} { lappend bad "no $src $node vss PWL" }
    }
    if {[regexp -all {r=0 td=\{tcA\}} $t] != 3} { lappend bad "not three sources repeating from {tcA}" }
    # the amplifier's VDD at the dip: 1.19 V at p_rst + 0.5 ns
    set want [expr {[dict get $obra::protocol p_rst] + 0.5e-9}]
    regexp {VSA vsa vss PWL\(([^)]*)\)} $t -> body
    regsub -all {\n\+} $body " " body
    set pts [lrange [string map {"\{tcB-tcA\}" ""} $body] 2 end-1]
    # (the PWL read by straight lines between its points, as ngspice does)
    set v ""
    foreach {x0 v0} [lrange $pts 0 end-2] {x1 v1} [lrange $pts 2 end] {
        if {$x1 eq ""} break
        if {$x0 <= $want && $want <= $x1} { set v [expr {$v0 + ($want - $x0)/($x1 - $x0)*($v1 - $v0)}]; break }
    }
    if {$v eq "" || abs($v - 1.19) > 1e-4} { lappend bad "the amplifier's VDD at p_rst + 0.5 ns is '$v', not the recorded 1.19 V" }
    # and before the recorded window the settled value (1.2 V)
    if {abs([lindex $pts 1] - 1.2) > 1e-6} { lappend bad "the cycle does not start at the settled 1.2 V" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
foreach {name figs wave why} [list \
    cols    $rfigs [wave_text 6.5e-9 7] "a line of 7 columns" \
    text    $rfigs [wave_text 6.5e-9 8 x1.2] "a value that is not a number" \
    short   $rfigs [wave_text 4e-9] "a recording that ends before the column bench's word line falls" \
    empty   $rfigs "" "an empty recording" \
    nofig   {trel_ps 1000 bounce_col 0 bounce_mv 10} [wave_text] "a result without bounce_pat" \
    late    {trel_ps 12000 bounce_col 0 bounce_pat 0 bounce_mv 10} [wave_text] "a release later than p_rst"] {
    t "flow/bounce_replay.tcl stops with one line (exit 2) and writes no supply on $why" [list apply {{name figs wave} {
        lassign [replay_case $name $figs $wave] rc msg made
        expr {$rc == 2 && !$made && [llength [split [string trim $msg] \n]] == 1 ? "ok" : "rc=$rc made=$made: $msg"}
    }} $name $figs $wave]
}

# ---- the bounce at each amplifier, printed (benches/column_bounce.cir; the extra corners from the committed
# reports/xcorners when make test did not run them) ----------------------------------------------------------
t "the supply bounce at each of the sixteen amplifiers (mV, the worse of the two data patterns), and WL-to-QB of each column (ps), schematic and extracted, tt ss ff and the extra corners" {
    set bad {}
    foreach sub {results results_post} stg {schematic extracted} {
        foreach c {tt ss ff fs sf ss_cold ff_hot} {
            set f [file join $root build $sub column_bounce_$c.txt]
            if {![file exists $f]} { set f [file join $root reports xcorners $sub column_bounce_$c.txt] }
            if {![file exists $f]} { lappend bad "no column_bounce_$c.txt ($stg)"; continue }
            set r [obra::read_results $f]
            set b {}; set q {}
            for {set k 0} {$k < 16} {incr k} {
                foreach key [list bounce0_$k bounce1_$k tq_$k] { if {![dict exists $r $key]} { lappend bad "$c $stg: no $key" } }
                if {[llength $bad]} break
                lappend b [format %.1f [expr {max([dict get $r bounce0_$k], [dict get $r bounce1_$k])}]]
                lappend q [format %.0f [dict get $r tq_$k]]
            }
            if {[llength $bad]} continue
            # the row's figures are the largest of these
            if {abs([tcl::mathfunc::max {*}$b] - [dict get $r bounce_mv]) > 0.06} { lappend bad "$c $stg: bounce_mv [dict get $r bounce_mv] is not the largest amplifier's" }
            if {abs([tcl::mathfunc::max {*}$q] - [dict get $r t_wl_qb_ps]) > 0.6} { lappend bad "$c $stg: t_wl_qb_ps [dict get $r t_wl_qb_ps] is not the slowest column's" }
            puts [format "  %-9s %-7s bounce %s | WL-to-QB %s" $stg $c [join $b " "] [join $q " "]]
        }
    }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
