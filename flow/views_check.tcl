#!/usr/bin/env tclsh
# views_check.tcl pins|lint|link ?options? -- the views of array16 agree with its SPICE subckt.
#   pins ?-spice F? ?-lef F? ?-lib {F ...}? ?-v {F ...}? ?-sym F?
#        The pins of the LEF macro, of each Liberty cell (pin, pg_pin, bus), of each Verilog module
#        (its ports; a bus counts as NAME[i]) and of the xschem symbol (its B 5 pin boxes) are the set
#        of the subckt ports (cells/array16/array16.spice), no pin twice. Where a view states a
#        direction it is the port's name class (obra::port_direction): LEF DIRECTION and USE
#        POWER/GROUND, Liberty direction and pg_type, Verilog input/output/inout, symbol
#        dir=in/out/inout (the supplies are inout in Verilog and in the symbol). The Verilog ports
#        are also in subckt order (an instance by position must wire the same nets).
#   lint ?-work DIR? ?FILE ...?
#        `yosys -p "read_verilog FILE"` and `verilator --lint-only -Wall FILE`: no warning, no error.
#   link ?-lib {F ...}? ?-v {F ...}? ?-bb F? ?-work DIR?
#        OpenSTA: for each Liberty and each Verilog view, a top instantiating array16 by the port
#        names of that view (every port, by name) links against the Liberty (read with the blackbox
#        stub -bb, as a netlist flow would): no "not found" and no error, every signal pin of the
#        instance connected, and a WL0 -> QB0 arc.
# Defaults: views/lef/array16.lef, views/lib/array16_*.lib, views/array16.v and
# views/blackbox/array16.v, views/sym/array16.sym. Prints "ok" or one line per finding and exits 1;
# a missing file or tool exits 2. Scratch files (the tops, sta scripts and logs) go to -work DIR,
# default build/tests/views_lint, build/tests/views_link. Used by tests/run.tcl and by the planted
# faults faults/views_*.tcl.
source [file join [file dirname [info script]] common.tcl]
set root $obra::root
set cell array16
proc slurp {f} {
    if {![file readable $f]} { obra::die "$f is missing" }
    set h [open $f]; set t [read $h]; close $h; return $t
}
proc rel {f} { obra::relpath $f }
# a long list cut to its first 8 items
proc short {l} { expr {[llength $l] > 8 ? "[join [lrange $l 0 7]] ..." : [join $l]} }

# ---- readers: each returns a list {name direction ...} in file order; direction "" = not stated --
proc lef_pins {f cell} {
    set t [slurp $f]
    set pins {}; set in 0; set pin ""
    foreach line [split $t \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> m]} { set in [expr {$m eq $cell}]; continue }
        if {!$in} continue
        if {$pin eq ""} {
            if {[regexp {^\s*PIN\s+(\S+)\s*$} $line -> pin]} { set d ""; set u "" }
            continue
        }
        if {[regexp {^\s*END\s+(\S+)\s*$} $line -> e] && $e eq $pin} {
            set dir [string tolower $d]
            if {$u eq "POWER"} { set dir power } elseif {$u eq "GROUND"} { set dir ground }
            lappend pins $pin $dir; set pin ""; continue
        }
        regexp {^\s*DIRECTION\s+(\S+)} $line -> d
        regexp {^\s*USE\s+(\S+)\s*;} $line -> u
    }
    return $pins
}
# the text of the brace group whose "{" is at index I of T
proc group_body {t i} {
    set depth 0; set n [string length $t]
    for {set k $i} {$k < $n} {incr k} {
        switch -- [string index $t $k] {
            "\{" { incr depth }
            "\}" { if {[incr depth -1] == 0} { return [string range $t [expr {$i+1}] [expr {$k-1}]] } }
        }
    }
    obra::die "unbalanced braces"
}
proc lib_pins {f cell} {
    set t [slurp $f]
    regsub -all {/\*.*?\*/} $t "" t
    if {![regexp -indices "\\mcell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\\{" $t m]} { return [list "(no cell $cell)" ""] }
    set body [group_body $t [lindex $m 1]]
    set pins {}
    foreach {m kw nm} [regexp -all -indices -inline {\m(pin|pg_pin|bus|bundle)\s*\(\s*([^)]*?)\s*\)\s*\{} $body] {
        set start [lindex $m 0]
        # only the groups directly inside the cell
        set before [string range $body 0 [expr {$start-1}]]
        if {[regexp -all "\\\{" $before] != [regexp -all "\\\}" $before]} continue
        set kw [string range $body {*}$kw]
        set g [group_body $body [lindex $m 1]]
        set dir ""
        if {$kw eq "pg_pin"} {
            if {[regexp {pg_type\s*:\s*"?(\w+)} $g -> pt]} {
                set dir [expr {[string match *ground* $pt] ? "ground" : [string match *power* $pt] ? "power" : $pt}]
            }
        } else { regexp {\mdirection\s*:\s*"?(\w+)} $g -> dir }
        foreach n [split [string range $body {*}$nm] ,] {
            set n [string trim [string trim $n] \"]
            if {$kw in {bus bundle}} { set n "$kw $n" }
            lappend pins $n $dir
        }
    }
    return $pins
}
proc verilog_pins {f cell} {
    set t [slurp $f]
    regsub -all {/\*.*?\*/} $t " " t
    regsub -all {//[^\n]*} $t "" t
    regsub -all {\(\*.*?\*\)} $t " " t
    if {![regexp "\\mmodule\\s+$cell\\s*(?:#\\s*\\(.*?\\)\\s*)?\\((.*?)\\)\\s*;(.*?)\\mendmodule\\M" $t -> head body]} {
        return [list "(no module $cell)" ""]
    }
    set decl {^(input|output|inout)?\s*(?:wire|reg|logic|tri|wand|wor|supply0|supply1)?\s*(?:signed\s*)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*([A-Za-z_][A-Za-z0-9_$]*)$}
    set items [lmap x [split $head ,] {string trim $x}]
    if {$items eq {""}} { set items {} }
    set ansi [expr {[llength $items] && [regexp {^(input|output|inout)\M} [lindex $items 0]]}]
    # non-ANSI: the directions (and ranges) come from the declarations in the body
    set dirs {}
    if {!$ansi} {
        foreach {- d msb lsb names} [regexp -all -inline {\m(input|output|inout)\s+(?:wire|reg|logic|tri)?\s*(?:signed\s*)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?([^;]*);} $body] {
            foreach n [split $names ,] { dict set dirs [string trim $n] [list $d $msb $lsb] }
        }
    }
    set pins {}; set d ""; set msb ""; set lsb ""
    foreach it $items {
        if {![regexp $decl $it -> d1 m1 l1 name]} { lappend pins "(cannot read port '$it')" ""; continue }
        if {$ansi} {
            # a direction keyword starts a new declaration; otherwise the previous one carries on
            if {$d1 ne ""} { set d $d1; set msb $m1; set lsb $l1 }
        } elseif {[dict exists $dirs $name]} { lassign [dict get $dirs $name] d msb lsb } else { set d ""; set msb ""; set lsb "" }
        if {$msb eq ""} { lappend pins $name $d; continue }
        set step [expr {$msb >= $lsb ? -1 : 1}]
        for {set i $msb} {$i != $lsb + $step} {incr i $step} { lappend pins "$name\[$i\]" $d }
    }
    return $pins
}
proc sym_pins {f} {
    set pins {}
    foreach line [split [slurp $f] \n] {
        if {![regexp {^B 5 \S+ \S+ \S+ \S+ \{(.*)\}\s*$} $line -> attrs]} continue
        set name ""; set dir ""
        regexp {(?:^|\s)name=(\S+)} $attrs -> name
        regexp {(?:^|\s)dir=(\S+)} $attrs -> d
        if {[info exists d]} { set dir [dict get {in input out output inout inout} $d]; unset d }
        lappend pins $name $dir
    }
    return $pins
}

# ---- option parsing ------------------------------------------------------------------------------
set mode [lindex $argv 0]
set argv [lrange $argv 1 end]
set opt [dict create \
    -spice [file join $root cells $cell $cell.spice] \
    -lef [file join $root views lef $cell.lef] \
    -lib [lsort [glob -nocomplain [file join $root views lib ${cell}_*.lib]]] \
    -v [list [file join $root views $cell.v] [file join $root views blackbox $cell.v]] \
    -sym [file join $root views sym $cell.sym] \
    -bb [file join $root views blackbox $cell.v] \
    -work ""]
set bad {}
switch -- $mode {
    pins - link {
        foreach {k v} $argv {
            if {![dict exists $opt $k]} { obra::die "usage: views_check.tcl $mode [join [lmap k [dict keys $opt] {set x "?$k F?"}]] (unknown option '$k')" }
            dict set opt $k $v
        }
    }
    lint {
        if {[lindex $argv 0] eq "-work"} { dict set opt -work [lindex $argv 1]; set argv [lrange $argv 2 end] }
    }
    default { obra::die "usage: views_check.tcl pins|lint|link ?options?" }
}

if {$mode eq "pins"} {
    set ports [obra::subckt_ports [dict get $opt -spice] $cell]
    set want {}
    foreach p $ports {
        set d [obra::port_direction $p]
        if {$d eq ""} { lappend bad "subckt port $p has no direction class (obra::port_direction)" }
        dict set want $p $d
    }
    # view -> {label pins supplies-as}; supplies-as: what a view that cannot say power/ground writes
    set views {}
    lappend views "LEF [rel [dict get $opt -lef]]" [lef_pins [dict get $opt -lef] $cell] keep
    foreach f [dict get $opt -lib] { lappend views "Liberty [rel $f]" [lib_pins $f $cell] keep }
    foreach f [dict get $opt -v] { lappend views "Verilog [rel $f]" [verilog_pins $f $cell] inout }
    lappend views "symbol [rel [dict get $opt -sym]]" [sym_pins [dict get $opt -sym]] inout
    if {![llength [dict get $opt -lib]]} { lappend bad "no Liberty file" }
    foreach {label pins supplies} $views {
        set names [lmap {n d} $pins {set n}]
        set dup [lsort -unique [lmap n $names {expr {[llength [lsearch -all -exact $names $n]] > 1 ? $n : [continue]}}]]
        set missing [lmap p $ports {expr {$p in $names ? [continue] : $p}}]
        set extra [lmap n $names {expr {[dict exists $want $n] ? [continue] : $n}}]
        if {[llength $dup]} { lappend bad "$label: pins named twice: $dup" }
        if {[llength $missing]} { lappend bad "$label: [llength $missing] subckt ports without a pin: [short $missing]" }
        if {[llength $extra]} { lappend bad "$label: [llength $extra] pins that are not subckt ports: [short $extra]" }
        set wrong {}
        foreach {n d} $pins {
            if {![dict exists $want $n]} continue
            set w [dict get $want $n]
            if {$supplies eq "inout" && $w in {power ground}} { set w inout }
            if {$d eq ""} { if {[string match Verilog* $label]} { lappend wrong "$n (none, want $w)" }; continue }
            if {$d ne $w} { lappend wrong "$n $d (want $w)" }
        }
        if {[llength $wrong]} { lappend bad "$label: [llength $wrong] directions: [join [lrange $wrong 0 7] {, }][expr {[llength $wrong] > 8 ? " ..." : ""}]" }
        if {[string match Verilog* $label] && ![llength $missing] && ![llength $extra] && ![llength $dup] && $names ne $ports} {
            set i 0; while {[lindex $ports $i] eq [lindex $names $i]} { incr i }
            lappend bad "$label: ports not in subckt order (port [expr {$i+1}]: [lindex $names $i], the subckt's is [lindex $ports $i])"
        }
    }
}

if {$mode eq "lint"} {
    set files [expr {[llength $argv] ? $argv : [dict get $opt -v]}]
    foreach tool {yosys verilator} { if {[auto_execok $tool] eq ""} { obra::die "$tool not on PATH" } }
    set work [expr {[dict get $opt -work] ne "" ? [dict get $opt -work] : [file join $root build tests views_lint]}]
    file delete -force $work; file mkdir $work
    cd $work
    foreach f $files {
        set f [file normalize $f]
        if {![file readable $f]} { obra::die "$f is missing" }
        set rc [catch {exec yosys -q -p "read_verilog [list $f]" 2>@1} out]
        regsub {\n?child process exited abnormally$} $out "" out
        set lines [lsearch -all -inline -not -exact [split [string trim $out] \n] ""]
        if {$rc || [llength $lines]} { lappend bad "yosys read_verilog [rel $f]: [join [lrange $lines 0 2] { | }]" }
        set rc [catch {exec verilator --lint-only -Wall $f 2>@1} out]
        set lines [lsearch -all -inline -regexp [split $out \n] {^%(Warning|Error)(?!: Exiting due to)}]
        if {$rc || [llength $lines]} {
            if {![llength $lines]} { set lines [list "exit status $rc: [lindex [split [string trim $out] \n] 0]"] }
            lappend bad "verilator --lint-only -Wall [rel $f]: [llength $lines] messages: [join [lrange $lines 0 2] { | }]"
        }
    }
}

if {$mode eq "link"} {
    if {[auto_execok sta] eq ""} { obra::die "sta not on PATH" }
    set ports [obra::subckt_ports [dict get $opt -spice] $cell]
    set work [expr {[dict get $opt -work] ne "" ? [dict get $opt -work] : [file join $root build tests views_link]}]
    file delete -force $work; file mkdir $work
    if {![llength [dict get $opt -lib]]} { lappend bad "no Liberty file" }
    set bb [file normalize [dict get $opt -bb]]
    if {![file readable $bb]} { obra::die "$bb is missing" }
    set k 0
    foreach vf [dict get $opt -v] {
        incr k
        set pins [verilog_pins $vf $cell]
        set top [file join $work top_$k.v]
        set decl {}; set nsig 0
        foreach {n d} $pins {
            set net "p_[regsub -all {[^A-Za-z0-9_]} $n _]"
            lappend decl "  [expr {$d eq "" ? "inout" : $d}] $net;"
            if {![regexp {^(VDD|VSS)$} $n]} { incr nsig }
        }
        # a bus port of the view is connected as one vector, as a netlist written against it would
        set byname {}
        foreach {n d} $pins {
            set base [regsub {\[.*$} $n {}]
            if {$base ne $n} { dict lappend byname $base "p_[regsub -all {[^A-Za-z0-9_]} $n _]" } else { dict set byname $n [list "p_$n"] }
        }
        set c [lmap {base nets} $byname {
            expr {[llength $nets] > 1 ? ".$base\({[join $nets {, }]})" : ".$base\([lindex $nets 0])"}
        }]
        set v "module top ([join [lmap {n d} $pins {set x "p_[regsub -all {[^A-Za-z0-9_]} $n _]"}] {, }]);\n[join $decl \n]\n"
        append v "  $cell u ([join $c {, }]);\nendmodule\n"
        set h [open $top w]; puts -nonewline $h $v; close $h
        foreach lib [dict get $opt -lib] {
            set lib [file normalize $lib]
            set tag "[rel $vf] on [file tail $lib]"
            set s "read_liberty [list $lib]\nread_verilog [list $bb]\nread_verilog [list $top]\nlink_design top\nputs LINKED\n"
            # (an unconnected pin's net is the object NULL)
            append s "set n 0\nforeach p \[get_pins u/*\] { set nn \[get_nets -of_objects \$p\]; if {\$nn ne {} && \$nn ne {NULL}} { incr n } }\nputs \"CONNECTED \$n\"\n"
            append s "report_checks -unconstrained -from \[get_ports p_WL0\] -to \[get_ports p_QB0\]\n"
            set scr [file join $work sta_$k\_[file rootname [file tail $lib]].tcl]
            set h [open $scr w]; puts $h $s; close $h
            catch {exec sta -no_init -no_splash -exit $scr 2>@1} out
            set h [open [file rootname $scr].log w]; puts $h $out; close $h
            set nf [lsearch -all -inline -regexp [split $out \n] {(?i)not found}]
            set er [lsearch -all -inline -regexp [split $out \n] {(?i)\merror\M}]
            if {[llength $nf]} { lappend bad "sta, $tag: [llength $nf] 'not found': [join [lrange $nf 0 2] { | }]" }
            if {[llength $er]} { lappend bad "sta, $tag: [join [lrange $er 0 2] { | }]" }
            if {![string match *LINKED* $out]} { lappend bad "sta, $tag: link_design did not finish"; continue }
            if {![regexp {CONNECTED (\d+)} $out -> n] || $n != $nsig} {
                lappend bad "sta, $tag: [expr {[info exists n] ? $n : 0}] instance pins connected, the view has $nsig signal ports"
            }
            if {![regexp {data arrival time} $out]} { lappend bad "sta, $tag: no WL0 -> QB0 path" }
        }
    }
}

if {[llength $bad]} { puts [join $bad \n]; exit 1 }
puts ok
