# tests/use.tcl -- the read as the column is used (issue 21): the scripts behind the supply bounce (flow/rails.tcl,
# flow/rails.py, flow/bounce_replay.tcl) stop with one line (exit 2) and write nothing when their input is
# missing or garbled, and the replayed supply is the recorded one. Sourced by tests/run.tcl (uses its t, run,
# root, tmp).

# ---- flow/rails.tcl: the wires' resistance from the GDS ------------------------------------------------
# each case: exit 2, one "error:" line (holding WANT when given), no rails_*.txt in a fresh output folder
# (PDK: the kit folder the run takes as PDK_ROOT, else the one set)
proc rails_case {name env_py {pdk ""} {want ""}} {
    global root tmp
    set d [file join $tmp rails_$name]; file delete -force $d; file mkdir $d
    set old [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]
    set oldk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    if {$env_py eq "-"} { unset -nocomplain ::env(PYTHON_EXE) } else { set ::env(PYTHON_EXE) $env_py }
    if {$pdk ne ""} { set ::env(PDK_ROOT) $pdk }
    lassign [run tclsh [file join $root flow rails.tcl] $d] rc out
    if {$old eq ""} { unset -nocomplain ::env(PYTHON_EXE) } else { set ::env(PYTHON_EXE) $old }
    if {$oldk eq ""} { unset -nocomplain ::env(PDK_ROOT) } else { set ::env(PDK_ROOT) $oldk }
    set left [glob -nocomplain -directory $d rails_*]
    if {$rc == 2 && [llength [split [string trim $out] \n]] == 1 && [string match "error: *" $out] && ![llength $left]
        && ($want eq "" || [string first $want $out] >= 0)} { return ok }
    return "rc=$rc, [llength $left] file(s) left[expr {$want eq "" ? "" : ", wanted '$want'"}]: $out"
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
# the rails files' header: the style, the corner's temperature, the kit's TC1 / TC2 and the factor they give
proc rails_head {c} {
    global root
    set t [obra::read_file [file join $root build array16 rails_$c.txt]]
    if {![regexp -line {^# rails corner=(\S+) style=(\S+) temp=(\S+) TC1=(\S+) TC2=(\S+) factor=(\S+)$} $t -> cc st temp tc1 tc2 f] || $cc ne $c} {
        error "rails_$c.txt states no '# rails corner=$c style=... temp=... TC1=... TC2=... factor=...' line"
    }
    dict create style $st temp $temp TC1 $tc1 TC2 $tc2 factor $f
}
t "flow/rails.tcl: every corner's file holds each resistance the bounce bench reads, positive, and names its inputs (the GDS, the kit's extraction rules and resistor models)" {
    set bad {}
    foreach c [dict keys $obra::corners] {
        set f [file join $root build array16 rails_$c.txt]
        if {![file exists $f]} { lappend bad "no rails_$c.txt"; continue }
        set r [obra::read_results $f]
        foreach k $obra::rails_keys {
            if {![dict exists $r $k] || [dict get $r $k] <= 0} { lappend bad "$c $k" }
        }
        set t [obra::read_file $f]
        foreach w {build/array16/array16.gds build/bitcell/bitcell.gds ihp-sg13g2-extract.tech resistors_mod.lib flow/rails.py} {
            if {[string first $w $t] < 0} { lappend bad "rails_$c.txt does not name $w" }
        }
    }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
t "flow/rails.tcl: every corner takes the kit's high-end wiring scaled with its temperature by the kit's TC1 / TC2 (stated in each file, the kit's own): ss (125 C) > tt (27 C) > ff (-40 C), each key's ratio to tt is the corner's factor" {
    set bad {}
    # the kit's coefficients, read here on their own: subckt Rparasitic's .param line
    set lib [obra::read_file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models resistors_mod.lib]]
    if {![regexp -nocase {\.subckt\s+Rparasitic\s[^\n]*\n\.param\s[^\n]*\mTC1=(\S+)\s+TC2=(\S+)} $lib -> ktc1 ktc2]} {
        return "the kit's resistors_mod.lib holds no subckt Rparasitic with TC1= TC2= on its .param line"
    }
    set rt [obra::read_results [file join $root build array16 rails_tt.txt]]
    foreach c [dict keys $obra::corners] {
        if {[catch {rails_head $c} h]} { lappend bad $h; continue }
        if {[dict get $h style] ne "high-end"} { lappend bad "$c takes style [dict get $h style], not high-end" }
        set temp [dict get [obra::corner $c] temp]
        if {[dict get $h temp] != $temp} { lappend bad "$c states temp [dict get $h temp], the corner table $temp" }
        if {[dict get $h TC1] != $ktc1 || [dict get $h TC2] != $ktc2} { lappend bad "$c states TC1 [dict get $h TC1] TC2 [dict get $h TC2], the kit $ktc1 $ktc2" }
        set dt [expr {$temp - 27.0}]
        set f [expr {1.0 + $ktc1*$dt + $ktc2*$dt*$dt}]
        if {abs([dict get $h factor] - $f) > 1e-5 * $f} { lappend bad "$c states factor [dict get $h factor], 1 + TC1*(T-27) + TC2*(T-27)^2 is $f" }
        set r [obra::read_results [file join $root build array16 rails_$c.txt]]
        foreach k {r_vrail r_gjunc_e r_gstrap_mid r_gwstack} {
            set q [expr {[dict get $r $k] / [dict get $rt $k]}]
            if {abs($q - $f) > 1e-5 * $f} { lappend bad "$c: $k / tt is $q, not the factor $f" }
        }
    }
    set rs [obra::read_results [file join $root build array16 rails_ss.txt]]
    set rf [obra::read_results [file join $root build array16 rails_ff.txt]]
    foreach k {r_vrail r_gjunc_e r_gstrap_mid r_gwjunc} {
        if {!([dict get $rs $k] > [dict get $rt $k] && [dict get $rt $k] > [dict get $rf $k])} { lappend bad "$k not ss > tt > ff" }
    }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
t "flow/rails.tcl: the cells' VSS return (r_gstrap_mw, r_gstrap_we, r_gwjunc, r_gwrail, r_gwext, r_gwstack, r_vss_cell) is in every corner's file, positive, r_gstrap_mw + r_gstrap_we is r_gstrap_mid, and n_amp is 16" {
    set bad {}
    foreach c [dict keys $obra::corners] {
        set r [obra::read_results [file join $root build array16 rails_$c.txt]]
        foreach k {r_gstrap_mw r_gstrap_we r_gwjunc r_gwrail r_gwext r_gwstack r_vss_cell} {
            if {![dict exists $r $k] || !([dict get $r $k] > 0)} { lappend bad "$c: $k missing or not positive" }
            if {$k ni $obra::rails_keys} { lappend bad "obra::rails_keys lacks $k" }
        }
        if {![dict exists $r n_amp] || [dict get $r n_amp] != 16} { lappend bad "$c: n_amp is [expr {[dict exists $r n_amp] ? [dict get $r n_amp] : {missing}}], not 16" }
        if {[llength $bad]} continue
        set sum [expr {[dict get $r r_gstrap_mw] + [dict get $r r_gstrap_we]}]
        if {abs($sum - [dict get $r r_gstrap_mid]) > 1e-5 * [dict get $r r_gstrap_mid]} {
            lappend bad "$c: r_gstrap_mw + r_gstrap_we = $sum, r_gstrap_mid [dict get $r r_gstrap_mid]"
        }
    }
    expr {[llength $bad] ? [join [lsort -unique $bad] "; "] : "ok"}
}
# a kit folder for one test: the real kit's files as symlinks, resistors_mod.lib replaced by TEXT ("-": left out)
proc rails_fake_kit {name text} {
    global tmp
    set k [file join $tmp kit_rails_$name]; file delete -force $k
    set src [file join $::env(PDK_ROOT) ihp-sg13g2]
    set dst [file join $k ihp-sg13g2]
    # the folders down to the models: each a real folder holding links to the real kit's other entries
    foreach sub {{} libs.tech ngspice models} {
        if {$sub ne ""} { set src [file join $src $sub]; set dst [file join $dst $sub] }
        file mkdir $dst
        set next [expr {$sub eq "" ? "libs.tech" : $sub eq "libs.tech" ? "ngspice" : $sub eq "ngspice" ? "models" : ""}]
        foreach e [glob -nocomplain -tails -directory $src * .*] {
            if {$e in {. ..} || $e eq $next || ($sub eq "models" && $e eq "resistors_mod.lib")} continue
            file link -symbolic [file join $dst $e] [file join $src $e]
        }
    }
    if {$text ne "-"} { set h [open [file join $dst resistors_mod.lib] w]; puts -nonewline $h $text; close $h }
    return $k
}
# (the kit's own resistors_mod.lib; unreadable: each case below fails on it)
if {[catch {obra::read_file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models resistors_mod.lib]} rails_lib]} { set rails_lib "" }
foreach {name text want why} [list \
    tc1garbled [regsub {TC1=0\.00353} $rails_lib {TC1=0.00x353}] {TC1="0.00x353" is not a number} "a garbled TC1 (0.00x353)" \
    tc1missing [regsub {TC1=0\.00353 } $rails_lib {}] {has no TC1} "no TC1 on subckt Rparasitic's .param line" \
    nolib      - {resistor models} "no resistors_mod.lib"] {
    t "flow/rails.tcl stops with one line and writes no result on a copy of the kit with $why" [list apply {{name text want} {
        global rails_lib
        if {$text eq $rails_lib} { return "the kit's resistors_mod.lib has no 'TC1=0.00353' to spoil" }
        rails_case kit_$name $::env(PYTHON_EXE) [rails_fake_kit $name $text] $want
    }} $name $text $want]
}
t "flow/rails.tcl stops with one line and writes no result when rails.py leaves out a wire or via of the cells' VSS return" {
    lassign [run $::env(PYTHON_EXE) [file join $root flow rails.py] [file join $root build array16 array16.gds] \
        [file join $root build bitcell bitcell.gds]] rc real
    if {$rc != 0} { return "flow/rails.py failed (exit $rc): $real" }
    set bad {}
    foreach {drop want} {{^wire gstrap_mw } "printed no wire gstrap_mw" {^wire gstrap_we } "printed no wire gstrap_we"
                         {^wire gwrail } "printed no wire gwrail" {^wire gwext } "printed no wire gwext"
                         {^wire vss_cell } "printed no wire vss_cell" {^via gwjunc } "printed no via cuts for gwjunc"
                         {^via gwstack } "printed no via cuts for gwstack"} {
        set text [join [lmap l [split [string trim $real] \n] {expr {[regexp $drop $l] ? [continue] : $l}}] \n]
        set r [rails_case no_[lindex [split $drop] 1] [fake_py no_[lindex [split $drop] 1] $text 0] "" $want]
        if {$r ne "ok"} { lappend bad "without $drop: $r" }
    }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}

# ---- flow/bounce_replay.tcl: the worst amplifier's supply, replayed -----------------------------------
# a stand-in column_bounce result and its run folder's waves (WAVES: file name -> the file's text, e.g.
# bounce_wave.txt, bounce_wave_over.txt), the script run with OPTS before RESULT OUT
proc replay_case {name figs waves {opts {}}} {
    global root tmp
    set d [file join $tmp replay_$name]; file delete -force $d; file mkdir [file join $d run]
    dict for {wf wave} $waves { set h [open [file join $d run $wf] w]; puts -nonewline $h $wave; close $h }
    set res [file join $d column_bounce_tt.txt]
    set h [open $res w]; puts $h "# column_bounce corner=tt (a test's stand-in)\n# rundir [obra::relpath [file join $d run]]"
    dict for {k v} $figs { puts $h "$k $v" }
    close $h
    set out [file join $d bounce_sup_tt.spice]
    lassign [run tclsh [file join $root flow bounce_replay.tcl] {*}$opts $res $out] rc msg
    list $rc $msg [file exists $out] $out
}
# a recorded window: 1.2 V and 0 V with a DIP (V; negative: a bump) 0.5 ns after the release (trel 1 ns) on the
# amplifier's VDD, half of it the other way on its VSS, to the bench's end; SETTLE: the amplifier's VDD is
# SETTLE below 1.2 V from 5 ns on (after the column bench's word line falls: 4.55 ns recorded), to the end
proc wave_text {{tend 6.5e-9} {cols 8} {bad ""} {dip 0.01} {settle 0}} {
    set t ""
    for {set i 0} {$i <= 650} {incr i} {
        set tt [expr {$i*1e-11}]
        if {$tt > $tend} break
        set dv [expr {abs($tt - 1.5e-9) < 0.1e-9 ? $dip : 0.0}]
        if {$tt >= 5e-9} { set dv [expr {$dv + $settle}] }
        set row [list $tt [expr {1.2 - $dv}] $tt [expr {0.0 + $dv/2}] $tt 1.2 $tt 0.0]
        set row [lrange $row 0 [expr {$cols - 1}]]
        if {$bad ne "" && $i == 300} { lset row 1 $bad }
        append t [join $row " "] \n
    }
    return $t
}
# a source's PWL points of a written supply (TEXT), the per-cycle return time {tcB-tcA} left out; and the
# value a PWL read by straight lines between its points (as ngspice does) has at time T ("" outside it)
proc replay_pts {text src} {
    if {![regexp "$src \\S+ vss PWL\\((\[^)\]*)\\)" $text -> body]} { return {} }
    regsub -all {\n\+} $body " " body
    string map {"\{tcB-tcA\}" ""} $body
}
proc pwl_at {pts t} {
    foreach {x0 v0} [lrange $pts 0 end-2] {x1 v1} [lrange $pts 2 end] {
        if {$x1 eq ""} break
        if {$x0 <= $t && $t <= $x1} { return [expr {$v0 + ($t - $x0)/($x1 - $x0)*($v1 - $v0)}] }
    }
    return ""
}
set rfigs {trel_ps 1000 bounce_col 0 bounce_pat 0 bounce_mv 10}
set rwave [dict create bounce_wave.txt [wave_text]]
t "flow/bounce_replay.tcl replays the recorded supply: the dip 0.5 ns after the release lands p_rst + 0.5 ns into the cycle, against the VSS pin, each source repeating every cycle" {
    lassign [replay_case good $rfigs $rwave] rc msg made out
    if {$rc != 0 || !$made} { return "rc=$rc: $msg" }
    set t [obra::read_file $out]
    set bad {}
    foreach src {VSA VGS VDD} node {vsa gsa vdd} {
        if {![regexp "\n$src $node vss PWL\\(" "\n$t"]} { lappend bad "no $src $node vss PWL" }
    }
    if {[regexp -all {r=0 td=\{tcA\}} $t] != 3} { lappend bad "not three sources repeating from {tcA}" }
    # the amplifier's VDD at the dip: 1.19 V at p_rst + 0.5 ns
    set pts [lrange [replay_pts $t VSA] 2 end-1]
    set v [pwl_at $pts [expr {[dict get $obra::protocol p_rst] + 0.5e-9}]]
    if {$v eq "" || abs($v - 1.19) > 1e-4} { lappend bad "the amplifier's VDD at p_rst + 0.5 ns is '$v', not the recorded 1.19 V" }
    # and before the recorded window the settled value (1.2 V)
    if {abs([lindex $pts 1] - 1.2) > 1e-6} { lappend bad "the cycle does not start at the settled 1.2 V" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
t "flow/bounce_replay.tcl -once replays one read from {tcA}: as recorded to the recording's end (past the word line), then the last recorded value held, no repeat (no r=, no return at {tcB-tcA})" {
    # the amplifier's VDD settles 5 mV low after the word line (1.195 V): the held value, not the reset's 1.2 V
    lassign [replay_case once $rfigs [dict create bounce_wave.txt [wave_text 6.5e-9 8 "" 0.01 0.005]] -once] rc msg made out
    if {$rc != 0 || !$made} { return "rc=$rc: $msg" }
    set t [obra::read_file $out]
    set bad {}
    if {[regexp -all {\) td=\{tcA\}\n} $t] != 3} { lappend bad "not three sources delayed to {tcA} and ending there" }
    if {[regexp {r=} $t] || [string first "tcB" $t] >= 0} { lappend bad "a source repeats (r= or {tcB-tcA})" }
    set prst [dict get $obra::protocol p_rst]
    # the recording's end, moved: 6.5 ns + p_rst - trel (1 ns)
    set tlast [expr {6.5e-9 + $prst - 1e-9}]
    foreach src {VSA VGS VDD} want {1.195 0.0025 1.2} {
        set pts [replay_pts $t $src]
        if {![llength $pts]} { lappend bad "no $src"; continue }
        if {abs([lindex $pts end-1] - $tlast) > 1e-13} { lappend bad "$src's last point at [lindex $pts end-1] s, not the recording's end $tlast s" }
        if {abs([lindex $pts end] - $want) > 1e-6} { lappend bad "$src holds [lindex $pts end] V, not the last recorded $want V" }
        if {abs([lindex $pts 1] - [expr {$src eq "VGS" ? 0.0 : 1.2}]) > 1e-6} { lappend bad "$src does not start at its settled reset value" }
    }
    set pts [replay_pts $t VSA]
    set v [pwl_at $pts [expr {$prst + 0.5e-9}]]
    if {$v eq "" || abs($v - 1.19) > 1e-4} { lappend bad "the amplifier's VDD at p_rst + 0.5 ns is '$v', not the recorded 1.19 V" }
    set v [pwl_at $pts [expr {$prst + 5.0e-9}]]
    if {$v eq "" || abs($v - 1.195) > 1e-4} { lappend bad "the amplifier's VDD past the word line is '$v', not the recorded 1.195 V" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
# a result with both signs' figures and waves: the droop (a 10 mV dip, column 0, pattern 0) and the overshoot
# (a 10 mV bump, column 3, pattern 1)
set bfigs {trel_ps 1000 bounce_col 0 bounce_pat 0 bounce_mv 10 over_col 3 over_pat 1 bounce_over_mv 10}
set bwaves [dict create bounce_wave.txt [wave_text] bounce_wave_over.txt [wave_text 6.5e-9 8 "" -0.01]]
t "flow/bounce_replay.tcl -sign up replays the overshoot amplifier (figures over_col, over_pat, bounce_over_mv; bounce_wave_over.txt), -sign dn and no -sign the droop one (bounce_col, bounce_pat, bounce_mv; bounce_wave.txt)" {
    set bad {}
    foreach opts {{-sign up} {-sign up -once} {-once -sign up} {-sign dn} {}} {
        set up [expr {"up" in $opts}]
        lassign [replay_case sign [expr {$up ? $bfigs : $rfigs}] $bwaves $opts] rc msg made out
        if {$rc != 0 || !$made} { lappend bad "'$opts': rc=$rc: $msg"; continue }
        set t [obra::read_file $out]
        set want [expr {$up ? 1.21 : 1.19}]
        set v [pwl_at [replay_pts $t VSA] [expr {[dict get $obra::protocol p_rst] + 0.5e-9}]]
        if {$v eq "" || abs($v - $want) > 1e-4} { lappend bad "'$opts': the amplifier's VDD at p_rst + 0.5 ns is '$v', not $want V" }
        set head [expr {$up ? "column 3,\n* pattern 1, overshoot 10 mV" : "column 0,\n* pattern 0, droop 10 mV"}]
        if {[string first $head $t] < 0} { lappend bad "'$opts': the header does not name [string map {\n* " "} $head]" }
        if {[expr {"-once" in $opts}] != ![regexp {r=0} $t]} { lappend bad "'$opts': repeats [expr {"-once" in $opts ? "with" : "without"}] -once" }
    }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
foreach {name figs waves opts why} [list \
    cols    $rfigs [dict create bounce_wave.txt [wave_text 6.5e-9 7]] {} "a line of 7 columns" \
    text    $rfigs [dict create bounce_wave.txt [wave_text 6.5e-9 8 x1.2]] {} "a value that is not a number" \
    short   $rfigs [dict create bounce_wave.txt [wave_text 4e-9]] {} "a recording that ends before the column bench's word line falls" \
    shonce  $rfigs [dict create bounce_wave.txt [wave_text 4e-9]] -once "a recording that ends before the column bench's word line falls (-once)" \
    empty   $rfigs [dict create bounce_wave.txt ""] {} "an empty recording" \
    nofig   {trel_ps 1000 bounce_col 0 bounce_mv 10} $rwave {} "a result without bounce_pat" \
    late    {trel_ps 12000 bounce_col 0 bounce_pat 0 bounce_mv 10} $rwave {} "a release later than p_rst" \
    upnofig $rfigs $bwaves {-sign up} "-sign up and a result without the overshoot figures (over_col, over_pat, bounce_over_mv)" \
    upnopat {trel_ps 1000 bounce_col 0 bounce_pat 0 bounce_mv 10 over_col 3 bounce_over_mv 10} $bwaves {-sign up} "-sign up and a result without over_pat" \
    upnowave $bfigs $rwave {-sign up} "-sign up and no bounce_wave_over.txt in the run folder" \
    dnnowave $bfigs [dict create bounce_wave_over.txt [wave_text]] {-sign dn} "-sign dn and no bounce_wave.txt in the run folder" \
    badsign $bfigs $bwaves {-sign both} "-sign other than dn or up" \
    nosign  $bfigs $bwaves {-once -sign} "-sign without dn or up (its value taken from RESULT)" \
    badopt  $bfigs $bwaves {-twice} "an unknown option"] {
    t "flow/bounce_replay.tcl stops with one line (exit 2) and writes no supply on $why" [list apply {{name figs waves opts} {
        lassign [replay_case $name $figs $waves $opts] rc msg made
        expr {$rc == 2 && !$made && [llength [split [string trim $msg] \n]] == 1 ? "ok" : "rc=$rc made=$made: $msg"}
    }} $name $figs $waves $opts]
}

# ---- benches/column_qbvalid.cir under the replayed supply (bnc=1): a run whose supply is not there fails ----------
# (bnc=1 without the replay netlist leaves vdd, vsa, gsa floating: QB then held the whole watch, a pass of the
# row; another corner's replay; a per-cycle replay, which the one-read bench has no cycle period for). A 10 ns
# watch (e_tqv) at ff_hot, schematic; each: exit not 0, no result
t "benches/column_qbvalid.cir with bnc=1 stops and writes no result without the replayed supply, with another corner's (ss_cold at ff_hot), and with a per-cycle replay (no -once)" {
    set bad {}
    set bl [file join $root build results_post bitcell_blcap_ff_hot.txt]
    set d [file join $tmp qbvalid_bnc]; file delete -force $d; file mkdir $d
    set percyc [file join $d bounce_sup_ff_hot.spice]
    lassign [run tclsh [file join $root flow bounce_replay.tcl] [file join $root build results column_bounce_ff_hot.txt] $percyc] rc msg
    if {$rc} { return "bounce_replay.tcl (per cycle) failed: $msg" }
    foreach {name net want} [list none pre "bnc = 1 but the pin's VDD" \
        other pre+[file join $root build results bounce_once_ss_cold.spice] "bnc = 1 but the pin's VDD" \
        percycle pre+$percyc ""] {
        set out [file join $d qb_$name.txt]
        lassign [run tclsh [file join $root flow bench.tcl] column_qbvalid ff_hot -param cbl=@$bl -param clk=@$bl -param icell=@$bl \
            -param nleak=126 -param t_watch=10e-9 -param bnc=1 -netlist $net -tag test$name -out $out] rc msg
        if {$rc == 0 || [file exists $out]} { lappend bad "$name: rc=$rc, result [expr {[file exists $out] ? "written" : "none"}]"; continue }
        if {$want ne "" && [string first $want $msg] < 0} { lappend bad "$name: the stop does not say '$want'" }
    }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}

# ---- the bounce at each amplifier, printed (benches/column_bounce.cir; the extra corners from the committed
# reports/xcorners when make test did not run them) ----------------------------------------------------------
t "the supply droop and overshoot at each of the sixteen amplifiers (mV, the worse of the two data patterns), and WL-to-QB of each column (ps), schematic and extracted, tt ss ff and the extra corners; the row figures are the largest of them" {
    set bad {}
    foreach sub {results results_post} stg {schematic extracted} {
        foreach c {tt ss ff fs sf ss_cold ff_hot} {
            set f [file join $root build $sub column_bounce_$c.txt]
            if {![file exists $f]} { set f [file join $root reports xcorners $sub column_bounce_$c.txt] }
            if {![file exists $f]} { lappend bad "no column_bounce_$c.txt ($stg)"; continue }
            set r [obra::read_results $f]
            set b {}; set u {}; set q {}
            for {set k 0} {$k < 16} {incr k} {
                foreach key [list bounce0_$k bounce1_$k over0_$k over1_$k tq_$k] { if {![dict exists $r $key]} { lappend bad "$c $stg: no $key" } }
                if {[llength $bad]} break
                lappend b [format %.1f [expr {max([dict get $r bounce0_$k], [dict get $r bounce1_$k])}]]
                lappend u [format %.1f [expr {max([dict get $r over0_$k], [dict get $r over1_$k])}]]
                lappend q [format %.0f [dict get $r tq_$k]]
            }
            if {[llength $bad]} continue
            if {abs([tcl::mathfunc::max {*}$b] - [dict get $r bounce_mv]) > 0.06} { lappend bad "$c $stg: bounce_mv [dict get $r bounce_mv] is not the largest amplifier's droop" }
            if {abs([tcl::mathfunc::max {*}$u] - [dict get $r bounce_over_mv]) > 0.06} { lappend bad "$c $stg: bounce_over_mv [dict get $r bounce_over_mv] is not the largest amplifier's overshoot" }
            if {abs([tcl::mathfunc::max {*}$q] - [dict get $r t_wl_qb_ps]) > 0.6} { lappend bad "$c $stg: t_wl_qb_ps [dict get $r t_wl_qb_ps] is not the slowest column's" }
            puts [format "  %-9s %-7s droop %s | overshoot %s | WL-to-QB %s" $stg $c [join $b " "] [join $u " "] [join $q " "]]
        }
    }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}

# ---- WL-to-QB over mismatch (column_bounce_mc): the held 48-column runs and the short one-draw run of this make test
# (obra::result_samples: flow/held_lib.tcl, sourced by tests/run.tcl); the draws each run must carry: the Makefile's
# BOUNCE_DRAWS for the held and the extra-corner runs, the first draw alone for the short form
set bounce_draws [string trim [exec make -C $root --no-print-directory -s print-BOUNCE_DRAWS]]
t "WL-to-QB over mismatch, sixteen columns as used (column_bounce_mc): mean, sigma, mean + 3 sigma and the worst column of the 48 columns held (tt ss ff, schematic and extracted) and of the one draw this run simulated (build/short), each what its samples give; the committed extra corners' figures against each other" {
    set bad {}
    foreach {dir label corners ndraw} [list [file join $root build] held {tt ss ff} $::bounce_draws [file join $root build short] short {tt ss ff} 1 \
            [file join $root reports xcorners] "extra corner" {fs sf ss_cold ff_hot} $::bounce_draws] {
        foreach sub {results results_post} {
            foreach c $corners {
                set f [file join $dir $sub column_bounce_mc_$c.txt]
                if {![file exists $f]} { lappend bad "no $label $sub/column_bounce_mc_$c.txt"; continue }
                set r [obra::read_results $f]
                if {$label eq "extra corner"} {
                    # (a committed extra-corner copy names its sources, not its samples: its figures against each other)
                    set m [dict get $r t_wl_qb_mean_ps]; set sg [dict get $r t_wl_qb_sigma_ps]
                    if {abs($m + 3*$sg - [dict get $r t_wl_qb_m3s_ps]) > 0.05 || [dict get $r t_wl_qb_max_ps] < $m || [dict get $r nsamp] != 16*$ndraw || [dict get $r ndraw] != $ndraw} {
                        lappend bad "$label $sub $c: mean $m, sigma $sg, mean + 3 sigma [dict get $r t_wl_qb_m3s_ps], worst [dict get $r t_wl_qb_max_ps], nsamp [dict get $r nsamp], ndraw [dict get $r ndraw] ($ndraw draws of 16 expected)"
                    }
                    puts [format "  %-12s %-12s %-7s %2d columns: mean %7.1f sigma %5.1f mean+3sigma %7.1f worst %7.1f ps" $label $sub $c \
                        [dict get $r nsamp] $m $sg [dict get $r t_wl_qb_m3s_ps] [dict get $r t_wl_qb_max_ps]]
                    continue
                }
                # its samples: a held copy's own "# sample I tq" lines, else the .samples file its run wrote beside it
                lassign [obra::result_samples $f] - sl
                set ts [lmap l $sl {lindex $l 1}]
                set n [llength $ts]
                if {$n != 16*$ndraw || $n != [dict get $r nsamp] || [dict get $r ndraw] != $ndraw} { lappend bad "$label $sub $c: $n samples, nsamp [dict get $r nsamp], ndraw [dict get $r ndraw] ($ndraw draws of 16 expected)"; continue }
                set m [expr {[tcl::mathop::+ {*}$ts]/double($n)}]
                set v 0.0; foreach x $ts { set v [expr {$v + ($x-$m)**2}] }
                set sg [expr {sqrt($v/($n-1))}]
                foreach {k want} [list t_wl_qb_mean_ps $m t_wl_qb_sigma_ps $sg t_wl_qb_m3s_ps [expr {$m+3*$sg}] t_wl_qb_max_ps [tcl::mathfunc::max {*}$ts]] {
                    if {abs([dict get $r $k] - $want) > 0.05} { lappend bad "$label $sub $c: $k [dict get $r $k], the samples give [format %.2f $want]" }
                }
                puts [format "  %-12s %-12s %-7s %2d columns: mean %7.1f sigma %5.1f mean+3sigma %7.1f worst %7.1f ps (column %d, draw %d)" $label $sub $c $n \
                    [dict get $r t_wl_qb_mean_ps] [dict get $r t_wl_qb_sigma_ps] [dict get $r t_wl_qb_m3s_ps] [dict get $r t_wl_qb_max_ps] \
                    [expr {int([dict get $r t_wl_qb_col])}] [expr {int([dict get $r t_wl_qb_draw])}]]
            }
        }
    }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}

# ---- the bench's inputs garbled: each stops with one line and writes no result ---------------------------------
proc bounce_bad_case {name rails} {
    global root tmp
    set d [file join $tmp bounce_bad_$name]; file delete -force $d; file mkdir $d
    set out [file join $d column_bounce_tt.txt]
    set bl [file join $root build results_post bitcell_blcap_tt.txt]
    set a [list -param cbl=@$bl -param clk=@$bl]
    foreach k $obra::rails_keys { lappend a -param $k=@$rails }
    lassign [run tclsh [file join $root flow bench.tcl] column_bounce tt {*}$a -netlist pre -tag bad_$name -out $out] rc msg
    list $rc [string trim $msg] [file exists $out]
}
t "benches/column_bounce.cir stops with one line and writes no result on a missing rails file" {
    lassign [bounce_bad_case missing [file join $tmp no_such_rails_tt.txt]] rc msg made
    expr {$rc != 0 && !$made && [llength [split $msg \n]] == 1 && [string match "*no_such_rails_tt.txt*missing*" $msg] ? "ok" : "rc=$rc made=$made: $msg"}
}
t "benches/column_bounce.cir stops with one line and writes no result on a rails file measured for another column count (n_amp 15 against the deck's 16 columns)" {
    set src [file join $root build array16 rails_tt.txt]
    set f [file join $tmp rails_namp15_tt.txt]
    # (the copy names no input: it is a test's, not a result of flow/rails.tcl)
    obra::write_atomic $f [regsub -all -line {^# input .*\n} [regsub -line {^n_amp 16$} [obra::read_file $src] {n_amp 15}] ""]
    if {![regexp -line {^n_amp 15$} [obra::read_file $f]]} { return "the copy holds no n_amp 15" }
    lassign [bounce_bad_case namp $f] rc msg made
    expr {$rc != 0 && !$made && [llength [split $msg \n]] == 1 && [string match "*15 amplifier placements*16 columns*" $msg] ? "ok" : "rc=$rc made=$made: $msg"}
}

# ---- the decoupling the datasheet states (obra::environ e_cdec, e_rdec) against the ring it stands for --------
t "the decoupling obra::environ states (e_cdec, e_rdec) is the ring of the kit's decap cells at its worst over the corners (benches/decap_ring.cir: e_cdec <= the least capacitance, e_rdec >= the largest series resistance, each within 5 %); the comparison fails on a stated 20 pF and on a stated 1 ohm" {
    set cs {}; set rs {}
    foreach c {tt ss ff ss_cold ff_hot} {
        set r [obra::read_results [file join $root build results decap_ring_$c.txt]]
        lappend cs [expr {[dict get $r c_ring_pf]*1e-12}]; lappend rs [dict get $r esr_ring_ohm]
    }
    set cmin [tcl::mathfunc::min {*}$cs]; set rmax [tcl::mathfunc::max {*}$rs]
    proc decap_ok {c r cmin rmax} { expr {$c <= $cmin && $c >= 0.95*$cmin && $r >= $rmax && $r <= 1.05*$rmax} }
    set e $obra::environ
    set bad {}
    if {![decap_ok [dict get $e e_cdec] [dict get $e e_rdec] $cmin $rmax]} { lappend bad "stated [dict get $e e_cdec] F, [dict get $e e_rdec] ohm; the ring: least [format %.3g $cmin] F, largest [format %.3g $rmax] ohm" }
    if {[decap_ok 20e-12 [dict get $e e_rdec] $cmin $rmax]} { lappend bad "a stated 20 pF passes" }
    if {[decap_ok [dict get $e e_cdec] 1.0 $cmin $rmax]} { lappend bad "a stated 1 ohm passes" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
