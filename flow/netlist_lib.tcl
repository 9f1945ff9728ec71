# netlist_lib.tcl -- a netlist under test parses before ngspice sees it. ngspice ignores what follows
# the parameters of an X line (a stray word, a number, an unknown parameter), so a typo simulates
# silently; this check stops with one line (exit 2) instead, before any result is written.
# Checked: every X line names a known subcircuit (a .subckt of the netlists given, or a device of
# the kit's model libraries), with as many nodes as it has ports, followed only by name=value
# parameters the subcircuit declares (m, the multiplier, always); every C and R line is
# NAME N1 N2 VALUE with optional name=value parameters. '+' continuation lines are joined.

source [file join [file dirname [info script]] common.tcl]

# Lines of a SPICE text with '+' continuations joined: a list of {lineno text}.
proc obra::spice_lines {text} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string index [string trimleft $line] 0] eq "+" && [llength $out]} {
            lset out end 1 "[lindex $out end 1] [string range [string trimleft $line] 1 end]"
            continue
        }
        lappend out [list $n $line]
    }
    return $out
}
# tokens of a line: whitespace-separated, "name = value" joined to "name=value"
proc obra::spice_tokens {line} {
    regsub -all {\s*=\s*} [string trim $line] = line
    regexp -all -inline {\S+} $line
}
# .subckt definitions of a SPICE text: name -> {ports {...} params {...}} (params: the name=value
# defaults of the .subckt line and the .param lines inside its body)
proc obra::spice_subckts {text} {
    set defs {}; set cur ""
    foreach l [obra::spice_lines $text] {
        set t [obra::spice_tokens [lindex $l 1]]
        set k [string tolower [lindex $t 0]]
        if {$k eq ".subckt"} {
            set cur [string tolower [lindex $t 1]]
            set ports {}; set params {}
            foreach w [lrange $t 2 end] {
                if {[regexp {^([^=]+)=} $w -> p]} { lappend params [string tolower $p] } elseif {[string tolower $w] ne "params:"} { lappend ports $w }
            }
            dict set defs $cur [dict create ports $ports params $params]
        } elseif {$k eq ".ends"} {
            set cur ""
        } elseif {$k eq ".param" && $cur ne ""} {
            foreach w [lrange $t 1 end] { if {[regexp {^([^=]+)=} $w -> p]} { dict with defs $cur { lappend params [string tolower $p] } } }
        }
    }
    return $defs
}
# the devices of the kit's model libraries the flow uses (memoised)
proc obra::kit_subckts {} {
    variable kit_subckts_memo
    if {[info exists kit_subckts_memo]} { return $kit_subckts_memo }
    set d {}
    foreach f [obra::kit_model_files] {
        if {[string match *.lib $f]} { set d [dict merge $d [obra::spice_subckts [obra::read_file $f]]] }
    }
    set kit_subckts_memo $d
}
# "" when the netlist files parse, else the first finding "FILE:LINE: what"
proc obra::netlist_finding {files} {
    set defs [obra::kit_subckts]
    set texts {}
    foreach f $files {
        if {![file readable $f]} { return "netlist [obra::relpath $f] not found" }
        dict set texts $f [obra::read_file $f]
        set defs [dict merge $defs [obra::spice_subckts [dict get $texts $f]]]
    }
    dict for {f text} $texts {
        foreach l [obra::spice_lines $text] {
            lassign $l n line
            set t [obra::spice_tokens $line]
            if {![llength $t]} continue
            set where "[obra::relpath $f]:$n"
            set first [string index [lindex $t 0] 0]
            switch -nocase -- $first {
                X {
                    set i [lsearch -regexp $t {=}]
                    set pos [expr {$i < 0 ? [lrange $t 1 end] : [lrange $t 1 $i-1]}]
                    set kv [expr {$i < 0 ? {} : [lrange $t $i end]}]
                    set name [string tolower [lindex $pos end]]
                    if {![llength $pos]} { return "$where: X line without a subcircuit: '$line'" }
                    if {![dict exists $defs $name]} { return "$where: unknown subcircuit '[lindex $pos end]' in '[string trim $line]'" }
                    set nn [expr {[llength $pos] - 1}]
                    set np [llength [dict get $defs $name ports]]
                    if {$nn != $np} { return "$where: [lindex $t 0] has $nn nodes, $name has $np ports: '[string trim $line]'" }
                    foreach w $kv {
                        if {![regexp {^([^=]+)=(.+)$} $w -> p]} { return "$where: '$w' after the parameters of [lindex $t 0] (name=value expected)" }
                        set p [string tolower $p]
                        if {$p ne "m" && $p ni [dict get $defs $name params]} { return "$where: [lindex $t 0]: $name has no parameter '$p'" }
                    }
                }
                C - R {
                    if {[llength $t] < 4} { return "$where: [lindex $t 0] needs two nodes and a value: '[string trim $line]'" }
                    foreach w [lrange $t 4 end] {
                        if {![regexp {^[^=]+=.+$} $w]} { return "$where: '$w' after the value of [lindex $t 0] (name=value expected)" }
                    }
                    if {[string first = [lindex $t 3]] >= 0 && ![string match -nocase {[rc]=*} [lindex $t 3]]} { return "$where: [lindex $t 0] has no value: '[string trim $line]'" }
                }
            }
        }
    }
    return ""
}
proc obra::check_netlists {files} {
    set f [obra::netlist_finding $files]
    if {$f ne ""} { obra::die "malformed netlist: $f" }
}
