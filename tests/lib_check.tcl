#!/usr/bin/env tclsh
# lib_check.tcl [-report] [LIBDIR] [RESULTS] -- the Liberty views against the benches they come from.
# Prints "ok" and exits 0, or one line per finding and exits 1. Used by tests/run.tcl; defaults:
# views/lib, build/results_post (the extracted figures the views are generated from). Per corner tt ss ff:
#  1. yosys parses array16_<c>.lib and nsrsa_<c>.lib; OpenSTA reads each with no warning and no error.
#  2. WL<i> -> QB<j> (OpenSTA report_checks, set_input_transition on wl<i>, set_load on qb<j>, at a grid
#     point of the bench: the centre 2_2 = 100 ps / 5 fF for all 256 pairs, the corner 3_3 = 300 ps / 20 fF
#     for i = j and i = 15 - j; index values read from the result) equals d_<i>_*_ps of
#     column_char_<c>.txt (the representative table, benches/column_char.cir) read at the load plus QB<j>'s
#     wiring in the tile (build/array16/tile_pins.txt), linearly between the bench's loads (as in 3.); and that table is no
#     faster than column_read_nldm_<c>.txt (60 fF bitline) at any grid point: the representative
#     position is the slowest.
#  3. RSTB -> QB<j> fall, SAE -> Q<k> rise, PCB -> Q<k> fall (OpenSTA report_dcalc, delay and output
#     transition) equal df/tf, dq/tq, dqf/tqf of column_char at 2_2 and 3_3.
#  4. The read-protocol checks hold obra::protocol (flow/common.tcl): RSTB setup_rising to every WL<i> =
#     p_rw, PCB setup_rising to every WL<i> = p_pw, RSTB hold_rising to RST = p_rst, RST
#     min_pulse_width_high = RSTB min_pulse_width_low = p_rst, WL<i> min_pulse_width_high = p_wl; and the QB
#     hold rule holds obra::environ e_tqv: RST setup_rising to every WL<i> = -e_tqv (the next reset no later
#     than e_tqv after WL<i> rises).
#  5. Power and limits are present: cell_leakage_power and a leakage_power per NSR-SA state (reset,
#     released), internal_power on every WL<i> for a read (!WE) and a write (WE), all > 0; max_capacitance on
#     every QB<j>/Q<k>, max_transition on every WL<i>, RSTB, PCB, SAE.
#  6. A tiny top (OpenSTA report_checks): with the protocol kept (RSTB 1.5 ns before WL0, PCB 0.2 ns
#     before, RSTB 10.5 ns after RST) every check is MET; each planted break is VIOLATED by the
#     expected slack: RSTB 0.3 ns AFTER WL0 (the setup check RSTB -> WL0), RSTB only 0.5 ns before WL15,
#     PCB 50 ps before WL0, RSTB 6 ns after RST (hold_rising: the reset width); the QB hold rule: RST 0.1 ns
#     inside e_tqv after WL0 is MET (slack 100 ps), 0.1 ns past it VIOLATED (-100 ps); each against the WL/RST
#     clock it moves the input against (report_checks -to the clock). -report prints these slacks.
#  7. At the largest grid point (report_check_types; QB<j> at its rated load, obra::environ e_cq) no
#     max_slew/max_capacitance violator; at 1.25 x those loads, max_capacitance fires on every QB<j> and Q<k>.
source [file join [file dirname [info script]] .. flow common.tcl]
set root $obra::root
set report 0
set pos {}
foreach a $argv { if {$a eq "-report"} { set report 1 } else { lappend pos $a } }
set libdir  [file normalize [expr {[llength $pos] > 0 ? [lindex $pos 0] : [file join $root views lib]}]]
set resdir  [file normalize [expr {[llength $pos] > 1 ? [lindex $pos 1] : [file join $root build results_post]}]]
# a folder of its own per run: the planted faults call this script side by side
set work [file join $root build tests lib_check_[pid]]
file delete -force $work; file mkdir $work
set bad {}
foreach tool {sta yosys} { if {[auto_execok tool] eq "" && [auto_execok $tool] eq ""} { lappend bad "$tool not on PATH" } }
if {[llength $bad]} { puts [join $bad \n]; exit 1 }
proc wfile {f text} { set h [open $f w]; puts $h $text; close $h }
proc rfile {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc sta_run {name script} {
    set scr [file join $::work $name.tcl]
    wfile $scr $script
    catch {exec sta -no_init -no_splash -exit $scr 2>@1} out
    wfile [file join $::work $name.log] $out
    return $out
}

# a top that wires every array16 signal port to a top port of the same name in lower case
set ports [obra::subckt_ports [file join $root cells array16 array16.spice] array16]
set io {}; set decl ""; set conn {}
foreach p $ports {
    set d [obra::port_direction $p]
    if {$d ni {input output}} continue
    set n [string tolower $p]
    lappend io $n; append decl "  $d $n;\n"; lappend conn ".$p\($n)"
}
wfile [file join $work top.v] "module top ([join $io {, }]);\n$decl  array16 u ([join $conn {, }]);\nendmodule"

set prot {}
dict for {k v} $obra::protocol { dict set prot $k [expr {$v*1e12}] }
# the QB hold rule: the next reset (RST rising) within e_tqv of WL rising (ps)
set tqv [expr {[dict get $obra::environ e_tqv]*1e12}]
proc near {a b} { expr {abs($a - $b) <= 0.001 + 1e-6*abs($b)} }

# the tile's wiring on an output (fF, build/array16/tile_pins.txt) and a column_char figure K (transition index
# I) at load X fF, linearly between the bench's loads: what the writer puts in each pin's table
set tpins [obra::read_results [file join $root build array16 tile_pins.txt]]
proc wiring {p} { expr {1e15*[dict get $::tpins cw_$p]} }
proc at_load {cc k i x} {
    set ls {}
    for {set j 1} {[dict exists $cc cl_idx_${j}_ff]} {incr j} { lappend ls [dict get $cc cl_idx_${j}_ff] }
    for {set m 1} {$m < [llength $ls] - 1 && $x > [lindex $ls $m]} {incr m} {}
    set x0 [lindex $ls [expr {$m-1}]]; set x1 [lindex $ls $m]
    set y0 [dict get $cc ${k}_${i}_${m}_ps]; set y1 [dict get $cc ${k}_${i}_[expr {$m+1}]_ps]
    expr {$y0 + ($y1 - $y0)*($x - $x0)/($x1 - $x0)}
}
# the text of pin P's group in a Liberty text (up to the next pin group or the end of the cell)
proc pin_text {t p} {
    set re [string map [list P $p] {\n    pin \(P\) \{}]
    if {![regexp -indices $re $t m]} { return "" }
    set s [lindex $m 0]
    set rest [string range $t [expr {$s + 1}] end]
    if {[regexp -indices {\n    pin \(} $rest e]} { return [string range $rest 0 [lindex $e 0]] }
    return $rest
}
# value of the scalar check TYPE related to REL in a pin text, "" if none
proc check_val {pt rel type rf} {
    set re [string map [list REL $rel TYPE $type RF $rf] {related_pin : "REL" ;\s*timing_type : TYPE ;\s*RF_constraint \(scalar\) \{ values \("([-0-9.]+)"\)}]
    if {[regexp $re $pt -> v]} { return $v }
    return ""
}

foreach c {tt ss ff} {
    foreach cell {array16 nsrsa} {
        set lib [file join $libdir ${cell}_$c.lib]
        if {![file exists $lib]} { lappend bad "$lib missing"; continue }
        if {[catch {exec yosys -q -p "read_liberty -lib $lib" 2>@1} out]} {
            lappend bad "yosys cannot read $cell\_$c.lib: [lindex [split $out \n] 0]"
        }
        set out [sta_run read_${cell}_$c "read_liberty [list $lib]\nputs READ_DONE"]
        set w [regexp -all -inline -line {^.*(Warning|Error).*$} $out]
        if {[llength $w]} { lappend bad "sta reading ${cell}_$c.lib: [expr {[llength $w]/2}] warnings/errors, first: [lindex $w 0]" }
        if {![string match *READ_DONE* $out]} { lappend bad "sta did not finish reading ${cell}_$c.lib" }
    }
    set lib [file join $libdir array16_$c.lib]
    if {![file exists $lib]} continue
    set ccf [file join $resdir column_char_$c.txt]
    set nlf [file join $resdir column_read_nldm_$c.txt]
    if {![file exists $ccf]} { lappend bad "$ccf missing"; continue }
    if {![file exists $nlf]} { lappend bad "$nlf missing"; continue }
    set cc [obra::read_results $ccf]
    set nl [obra::read_results $nlf]
    # the representative table is the slowest position: no faster than the 60 fF column
    foreach k [dict keys $nl {d_[0-9]_[0-9]_ps}] {
        if {![dict exists $cc $k]} { lappend bad "$c: column_char_$c.txt has no $k"; continue }
        if {[dict get $cc $k] < [dict get $nl $k] - 0.5} {
            lappend bad "$c: $k of column_char_$c.txt ([dict get $cc $k] ps) is faster than column_read_nldm_$c.txt ([dict get $nl $k] ps): the representative arc is not the slowest position"
        }
    }
    set head "read_liberty [list $lib]\nread_verilog [list [file join $work top.v]]\nlink_design top\n"
    foreach pt {2_2 3_3} {
        lassign [split $pt _] gi gj
        foreach k [list tr_idx_${gi}_ps cl_idx_${gj}_ff d_${pt}_ps df_${pt}_ps tf_${pt}_ps dq_${pt}_ps tq_${pt}_ps dqf_${pt}_ps tqf_${pt}_ps] {
            if {![dict exists $cc $k]} { lappend bad "$ccf has no $k"; continue 2 }
        }
        set tr [dict get $cc tr_idx_${gi}_ps]; set cl [dict get $cc cl_idx_${gj}_ff]
        # 2. WL -> QB
        set s $head
        append s "set_input_transition $tr \[all_inputs\]\nset_load $cl \[all_outputs\]\n"
        set pairs {}
        for {set i 0} {$i < 16} {incr i} {
            for {set j 0} {$j < 16} {incr j} {
                if {$pt eq "2_2" || $i == $j || $i == 15 - $j} { lappend pairs $i $j }
            }
        }
        foreach {i j} $pairs {
            append s "puts \"ARC $i $j\"\nreport_checks -unconstrained -from \[get_ports wl$i\] -to \[get_ports qb$j\] -digits 3\n"
        }
        set out [sta_run sta_${c}_$pt $s]
        if {[regexp -line {^.*Error.*$} $out err]} { lappend bad "sta on array16_$c.lib: $err"; continue }
        set got {}
        foreach blk [lrange [split [regsub -all {ARC } $out \x01] \x01] 1 end] {
            if {[regexp {^(\d+) (\d+)\n.*?([-0-9.]+)\s+data arrival time} $blk -> i j t]} { dict set got "$i $j" $t }
        }
        foreach {i j} $pairs {
            if {![dict exists $got "$i $j"]} { lappend bad "$c: sta found no WL$i -> QB$j path"; continue }
            set t [dict get $got "$i $j"]
            set want [at_load $cc d $gi [expr {$cl + [wiring QB$j]}]]
            if {abs($t - $want) > 0.01} {
                lappend bad "$c: WL$i -> QB$j at $tr ps / $cl fF is $t ps in array16_$c.lib, column_char_$c.txt d_${pt}_ps says $want ps"
            }
        }
        # 3. the other arcs, by report_dcalc (delay and output transition)
        set s $head
        append s "set_input_transition $tr \[all_inputs\]\nset_load $cl \[all_outputs\]\n"
        set arcs {RSTB QB0 df tf RSTB QB15 df tf SAE Q0 dq tq SAE Q7 dq tq PCB Q0 dqf tqf PCB Q7 dqf tqf}
        foreach {from to kd kt} $arcs { append s "puts \"DCALC $from $to\"\nreport_dcalc -from u/$from -to u/$to -digits 3\n" }
        set out [sta_run dcalc_${c}_$pt $s]
        foreach blk [lrange [split [regsub -all {DCALC } $out \x01] \x01] 1 end] {
            if {[regexp {^(\S+) (\S+)\n.*?Delay = ([-0-9.]+).*?Slew = ([-0-9.]+)} $blk -> from to d sl]} { dict set dc "$c $pt $from $to" [list $d $sl] }
        }
        foreach {from to kd kt} $arcs {
            if {![info exists dc] || ![dict exists $dc "$c $pt $from $to"]} { lappend bad "$c: sta has no $from -> $to arc"; continue }
            lassign [dict get $dc "$c $pt $from $to"] d sl
            foreach {v k what} [list $d ${kd}_${pt}_ps delay $sl ${kt}_${pt}_ps transition] {
                set want [at_load $cc [lindex [split $k _] 0] $gi [expr {$cl + [wiring $to]}]]
                if {abs($v - $want) > 0.01} {
                    lappend bad "$c: $from -> $to $what at $tr ps / $cl fF is $v ps in array16_$c.lib, column_char_$c.txt $k read at $cl fF + $to's wiring says $want ps"
                }
            }
        }
    }
    # 4. protocol checks and 5. power, limits: from the text
    set t [rfile $lib]
    set pt [pin_text $t RSTB]; set pp [pin_text $t PCB]
    for {set i 0} {$i < 16} {incr i} {
        foreach {pin txt key} [list RSTB $pt p_rw PCB $pp p_pw] {
            set v [check_val $txt WL$i setup_rising rise]
            if {$v eq "" || ![near $v [dict get $prot $key]]} {
                lappend bad "$c: $pin setup_rising to WL$i is '$v' ps in array16_$c.lib, obra::protocol $key says [dict get $prot $key] ps"
            }
        }
        set pw [pin_text $t WL$i]
        if {![regexp {min_pulse_width_high : ([-0-9.]+) ;} $pw -> v] || ![near $v [dict get $prot p_wl]]} {
            lappend bad "$c: WL$i min_pulse_width_high is '[expr {[info exists v] ? $v : ""}]' ps, obra::protocol p_wl says [dict get $prot p_wl] ps"
        }
        foreach w {!WE WE} {
            set re [string map [list W $w] {when : "W" ;\s*rise_power \(scalar\) \{ values \("([-0-9.]+)"\)}]
            if {![regexp $re $pw -> e] || $e <= 0} {
                lappend bad "$c: WL$i has no internal_power rise_power > 0 when $w"
            }
        }
        if {![regexp {max_transition : ([0-9.]+) ;} $pw]} { lappend bad "$c: WL$i has no max_transition" }
        foreach q [list QB$i Q[expr {$i/2}]] {
            if {![regexp {max_capacitance : ([0-9.]+) ;} [pin_text $t $q]]} { lappend bad "$c: $q has no max_capacitance" }
        }
    }
    # the QB hold rule: RST rises no later than e_tqv after every WL<i> rises (setup_rising of -e_tqv)
    set rt [pin_text $t RST]
    for {set i 0} {$i < 16} {incr i} {
        set v [check_val $rt WL$i setup_rising rise]
        if {$v eq "" || ![near $v [expr {-$tqv}]]} {
            lappend bad "$c: RST setup_rising to WL$i is '$v' ps in array16_$c.lib, obra::environ e_tqv says [expr {-$tqv}] ps (the next reset within e_tqv of WL rising)"
        }
    }
    set v [check_val $pt RST hold_rising rise]
    if {$v eq "" || ![near $v [dict get $prot p_rst]]} { lappend bad "$c: RSTB hold_rising to RST is '$v' ps, obra::protocol p_rst says [dict get $prot p_rst] ps" }
    foreach {pin attr} {RST min_pulse_width_high RSTB min_pulse_width_low} {
        if {![regexp "$attr : (\[-0-9.\]+) ;" [pin_text $t $pin] -> v] || ![near $v [dict get $prot p_rst]]} {
            lappend bad "$c: $pin $attr missing or not obra::protocol p_rst [dict get $prot p_rst] ps"
        }
    }
    foreach pin {RSTB PCB SAE} { if {![regexp {max_transition : } [pin_text $t $pin]]} { lappend bad "$c: $pin has no max_transition" } }
    if {![regexp {cell_leakage_power : ([0-9.]+) ;} $t -> v] || $v <= 0} { lappend bad "$c: no cell_leakage_power > 0" }
    foreach w {{RST & !RSTB} {!RST & RSTB}} {
        set re [string map [list W [string map {& \\& ! \\!} $w]] {leakage_power \(\) \{ when : "W[^"]*" ; value : ([0-9.]+) ;}]
        if {![regexp $re $t -> v] || $v <= 0} {
            lappend bad "$c: no leakage_power > 0 when $w"
        }
    }
    # 7. the limits are the characterised range: at the largest grid point no max_slew/max_capacitance
    #    violator, one load step beyond it max_capacitance fires on the outputs
    set trm 0; set clm 0
    foreach k [dict keys $cc tr_idx_*_ps] { set trm [expr {max($trm, [dict get $cc $k])}] }
    # the table's loads: as many as transitions (column_char goes one load further, for the outputs' wiring)
    set ntr [llength [dict keys $cc tr_idx_*_ps]]
    for {set j 1} {$j <= $ntr} {incr j} { set clm [expr {max($clm, [dict get $cc cl_idx_${j}_ff])}] }
    # (QB<j>: the load the datasheet rates it for, obra::environ e_cq, not the largest characterised)
    set cq [expr {[dict get $obra::environ e_cq]*1e15}]
    set s $head
    append s "set_input_transition $trm \[all_inputs\]\nset_load $clm \[all_outputs\]\nset_load $cq \[get_ports qb*\]\nputs LIMITS_IN\nreport_check_types -max_slew -max_capacitance -violators\n"
    append s "set_load [expr {1.25*$clm}] \[all_outputs\]\nset_load [expr {1.25*$cq}] \[get_ports qb*\]\nputs LIMITS_OUT\nreport_check_types -max_capacitance -violators\n"
    set out [sta_run limits_$c $s]
    if {![regexp {LIMITS_IN\n(.*)LIMITS_OUT\n(.*)$} $out -> lin lout]} { lappend bad "$c: limits run printed nothing" } else {
        if {[regexp {VIOLATED} $lin]} { lappend bad "$c: max_slew/max_capacitance violated at $trm ps / $clm fF (the characterised range; QB at its rated $cq fF): [lindex [regexp -all -inline -line {^.*VIOLATED.*$} $lin] 0]" }
        set nv [regexp -all -line {^u/Q\S*\s.*VIOLATED} $lout]
        if {$nv != 24} { lappend bad "$c: at 1.25 x the limits ([expr {1.25*$clm}] fF, QB [expr {1.25*$cq}] fF) max_capacitance fires on $nv outputs (want the 24 QB/Q)" }
        # QB's own limit: at 1.25 x e_cq it fires on the 16 QB, with Q at its characterised range
        set nq [regexp -all -line {^u/QB\S*\s.*VIOLATED} $lout]
        if {$nq != 16} { lappend bad "$c: at [expr {1.25*$cq}] fF max_capacitance fires on $nq QB outputs (want 16: QB is rated for e_cq $cq fF)" }
    }
    # 6. the tiny top: the protocol checks fire
    set s $head
    append s "create_clock -name wl0 -period 20000 \[get_ports wl0\]\ncreate_clock -name wl15 -period 20000 \[get_ports wl15\]\n"
    append s "create_clock -name rst -period 30000 \[get_ports rst\]\n"
    set cases [list \
        legal_rstb_wl0  max rstb "-clock wl0 [expr {20000 - 1500}]"      MET    [expr {200.0}] \
        legal_pcb_wl0   max pcb  "-clock wl0 [expr {20000 - 200}]"       MET    [expr {200.0 - [dict get $prot p_pw]}] \
        legal_rstb_rst  min rstb "-clock rst 10500"                      MET    [expr {10500 - [dict get $prot p_rst]}] \
        rstb_after_wl0  max rstb "-clock wl0 [expr {20000 + 300}]"       VIOLATED [expr {-300 - [dict get $prot p_rw]}] \
        rstb_close_wl15 max rstb "-clock wl15 [expr {20000 - 500}]"      VIOLATED [expr {500 - [dict get $prot p_rw]}] \
        pcb_late_wl0    max pcb  "-clock wl0 [expr {20000 - 50}]"        VIOLATED [expr {50 - [dict get $prot p_pw]}] \
        rstb_short_rst  min rstb "-clock rst 6000"                       VIOLATED [expr {6000 - [dict get $prot p_rst]}] \
        legal_rst_wl0   max rst  "-clock wl0 [expr {20000 + $tqv - 100}]" MET    100.0 \
        rst_late_wl0    max rst  "-clock wl0 [expr {20000 + $tqv + 100}]" VIOLATED -100.0 ]
    set legal [expr {20000 - 1500}]
    foreach {name dly port id state sl} $cases {
        # every case starts from the legal protocol, then moves one input
        append s "set_input_delay -clock wl0 $legal \[get_ports rstb\]\nset_input_delay -clock wl0 [expr {20000 - 200}] \[get_ports pcb\]\n"
        append s "set_input_delay -clock rst 10500 \[get_ports rstb\] -add_delay\n"
        append s "set_input_delay $id \[get_ports $port\]\n"
        # the check against the clock the case moves the input against (the capture pin's clock)
        append s "puts \"CASE $name\"\nreport_checks -path_delay $dly -from \[get_ports $port\] -to \[get_clocks [lindex $id 1]\] -digits 1\n"
    }
    set out [sta_run protocol_$c $s]
    foreach {name dly port id state sl} $cases {
        if {![regexp "CASE $name\\n(.*?)(CASE |\$)" $out -> blk]} { lappend bad "$c: tiny top case $name printed nothing"; continue }
        if {![regexp {([-0-9.]+)\s+slack \((MET|VIOLATED)\)} $blk -> gs gst]} {
            lappend bad "$c: tiny top case $name: no slack reported ([string trim [lindex [split [string trim $blk] \n] 0]])"; continue
        }
        if {$report} { puts "$c tiny top: [format %-16s $name] $port $dly slack $gs ($gst)" }
        if {$gst ne $state || abs($gs - $sl) > 0.15} {
            lappend bad "$c: tiny top case $name: slack $gs ($gst), want $sl ($state)"
        }
    }
}
if {[llength $bad]} { puts [join $bad \n]; exit 1 }
puts ok
