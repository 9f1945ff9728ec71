# common.tcl -- corners, paths and error reporting shared by the flow scripts.
# A bad input stops with one readable line on stderr and exit code 2.

namespace eval obra {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # corner name -> MOS section, CAP section, temperature (C), supply (V); fs/sf: the skew
    # corners (fast NMOS/slow PMOS and the reverse) at nominal supply and temperature
    variable corners {
        tt  {mos mos_tt cap cap_typ temp 27   vdd 1.20}
        ss  {mos mos_ss cap cap_wcs temp 125  vdd 1.08}
        ff  {mos mos_ff cap cap_bcs temp -40  vdd 1.32}
        tt_lv {mos mos_tt cap cap_typ temp 27 vdd 1.08}
        tt_hv {mos mos_tt cap cap_typ temp 27 vdd 1.32}
        fs  {mos mos_fs cap cap_typ temp 27   vdd 1.20}
        sf  {mos mos_sf cap cap_typ temp 27   vdd 1.20}
        ss_cold {mos mos_ss cap cap_wcs temp -40 vdd 1.08}
        ff_hot  {mos mos_ff cap cap_bcs temp 125 vdd 1.32}
    }
    # The column protocol (datasheet, benches, Verilog): one set of times for every corner,
    # written into every bench's setup.inc as .param/.csparam (a -param of the same name wins).
    #   p_rst  reset held from the precharge start (BL restored from 0 V at ss_cold, then node A re-settles)
    #   p_rw   RSTB rise to WL rise (the offset step lands inside it)
    #   p_pw   precharge off this long before WL rises
    #   p_acc  access window: QB must pass VDD/2 within p_acc of WL 50 % (the WL-to-QB limit)
    #   p_wl   word-line pulse of a read
    #   p_ncell cells on a bitline (the bench's lumped load is the rest of them)
    variable protocol {
        p_rst 10.0e-9  p_rw 1.3e-9  p_pw 0.1e-9  p_acc 2.0e-9  p_wl 2.0e-9  p_ncell 128
    }
    # The macro's stated environment (the datasheet's "Supply, load and QB validity"), written into every bench's
    # setup.inc beside the protocol (a -param of the same name wins):
    #   e_rpkg, e_lpkg  the package and pad in series with each of VDD and VSS (ohm, H)
    #   e_cdec, e_rdec  the decoupling the chip sets across the macro's VDD and VSS pins (F) and its series
    #                   resistance (ohm): a ring of the kit's sg13g2_decap_8 cells one row wide around the macro,
    #                   96 cells (benches/decap_ring.cir, make's decap step: 3.24-3.54 pF and 2.2-4.5 ohm over
    #                   tt/ss/ff/ss_cold/ff_hot); stated at the least capacitance and the largest series
    #                   resistance of those corners (ss), the worse for the supply bounce (tests/use.tcl holds them)
    #   e_wqn, e_wqp    the next stage on every QB: an inverter of kit devices (nmos / pmos width, m; L 0.13 um)
    #   e_cq            the largest further load on QB (F): the Liberty's max_capacitance; a bench loads QB with
    #                   the inverter AND e_cq
    #   e_tqv           QB of a read stays valid until the next reset, which must come within e_tqv of WL rising
    variable environ {
        e_rpkg 0.2  e_lpkg 1.0e-9  e_cdec 3.2e-12  e_rdec 4.5  e_wqn 0.3e-6  e_wqp 0.6e-6  e_cq 5e-15  e_tqv 10e-9
    }
    # The drawn wires' resistances benches/column_bounce.cir reads from build/array16/rails_<corner>.txt
    # (flow/rails.tcl writes them; the Makefile, faults/rails_doubled.tcl and tests/use.tcl take this list);
    # the cells' VSS return through the write-driver row: r_gstrap_mw, r_gstrap_we (the Metal4 VSS strap split at
    # its junction, r_gwjunc), r_gwrail, r_gwext (the Metal5 strap), r_gwstack (a column's via stack), r_vss_cell;
    # n_amp: the amplifier placements measured on the tile, held by the bench against its column count
    variable rails_keys {
        r_vrail r_grail r_vext_e r_vext_o r_gext_e r_gext_o r_vstrap_top r_vstrap_mid r_gstrap_top
        r_gstrap_mid r_vjunc_e r_vjunc_o r_gjunc_e r_gjunc_o r_bl_cell r_wl_cell
        r_gstrap_mw r_gstrap_we r_gwjunc r_gwrail r_gwext r_gwstack r_vss_cell n_amp
    }
}

proc obra::die {msg} {
    puts stderr "error: $msg"
    exit 2
}

proc obra::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        obra::die "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# The folder holding the kit, checked: PDK_ROOT set and not empty, a folder, holding ihp-sg13g2 with
# the files every tool of the flow reads (a kit folder of another name, an empty ihp-sg13g2, or a part
# of it missing each stop with one line).
set obra::kit_files {
    libs.tech/ngspice/.spiceinit libs.tech/ngspice/models/cornerMOSlv.lib libs.tech/ngspice/models/cornerCAP.lib
    libs.tech/magic/ihp-sg13g2.magicrc libs.tech/netgen/ihp-sg13g2_setup.tcl
    libs.tech/klayout/tech/drc/run_drc.py libs.tech/klayout/tech/lvs/run_lvs.py
}
proc obra::pdk_root {} {
    variable kit_files
    if {![info exists ::env(PDK_ROOT)] || [string trim $::env(PDK_ROOT)] eq ""} {
        obra::die "PDK_ROOT is not set (expected the folder holding ihp-sg13g2)"
    }
    set root $::env(PDK_ROOT)
    if {![file isdirectory $root]} { obra::die "PDK_ROOT=$root is not a folder (expected the folder holding ihp-sg13g2)" }
    set kit [file join $root ihp-sg13g2]
    if {![file isdirectory $kit]} {
        set there [lsort [lmap d [glob -nocomplain -types d -directory $root *] {file tail $d}]]
        if {[llength $there] > 4} { set there [list {*}[lrange $there 0 3] "[expr {[llength $there] - 4}] more"] }
        obra::die "PDK_ROOT=$root holds no ihp-sg13g2 kit (found: [expr {[llength $there] ? [join $there {, }] : {nothing}}])"
    }
    foreach f $kit_files {
        if {![file isfile [file join $kit $f]]} {
            obra::die "PDK_ROOT=$root: the ihp-sg13g2 kit lacks $f (an empty or partial kit folder)"
        }
    }
    return $root
}

# The text of a file.
proc obra::read_file {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# Run a program; returns {exitcode output} (stderr with stdout; 99 when it could not run at all).
proc obra::run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
        regsub {\n?child process exited abnormally$} $out "" out
    }
    list $rc $out
}

# Write a file atomically: a reader never sees a half-written report.
proc obra::write_atomic {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}

# Hash of a file (md5, cached per run): the inputs a result was made from are named in it
# ("# input PATH HASH", PATH relative to the project) and a checker refuses it once one changed.
proc obra::hash {path} {
    variable hashes
    set p [file normalize $path]
    if {![info exists hashes($p)]} {
        if {![file readable $p]} { return missing }
        set hashes($p) [lindex [exec md5sum $p] 0]
    }
    return $hashes($p)
}
proc obra::relpath {path} {
    variable root
    set p [file normalize $path]
    if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
    # a file of the kit: named from $PDK_ROOT, never by this machine's path
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set k [file normalize $::env(PDK_ROOT)]
        if {[string first $k/ $p] == 0} { return "\$PDK_ROOT/[string range $p [string length $k/] end]" }
    }
    return $p
}
# the file an input line names: relative to the project, or $PDK_ROOT/... (the kit)
proc obra::input_path {p} {
    variable root
    if {[string match {$PDK_ROOT/*} $p]} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { return "" }
        return [file join $::env(PDK_ROOT) [string range $p 10 end]]
    }
    expr {[file pathtype $p] eq "absolute" ? $p : [file join $root $p]}
}
# the "# input" lines of a result for these files
proc obra::input_lines {files} {
    set t ""
    foreach f [lsort -unique [lmap f $files {file normalize $f}]] { append t "# input [obra::relpath $f] [obra::hash $f]\n" }
    return $t
}
# "" when every input named in result file F still has its hash, else what changed
proc obra::stale_inputs {f} {
    set h [open $f]; set lines [split [read $h] \n]; close $h
    set bad {}
    foreach line $lines {
        if {![regexp {^# input (\S+) (\S+)$} $line -> p want]} continue
        set full [obra::input_path $p]
        set now [expr {$full eq "" ? "missing" : [obra::hash $full]}]
        if {$now ne $want} { lappend bad "$p [expr {$now eq "missing" ? "is missing" : "changed"}]" }
    }
    return [join $bad ", "]
}

# The model files of the kit a run reads: the .spiceinit, the OSDI models it loads, the corner libraries
# the setup names and every file they include (all sections). Their hashes are inputs of every result.
proc obra::kit_model_files {} {
    variable kit_model_memo
    if {[info exists kit_model_memo]} { return $kit_model_memo }
    set ng [file join [obra::pdk_root] ihp-sg13g2 libs.tech ngspice]
    set files [list [file join $ng .spiceinit]]
    foreach {- o} [regexp -all -inline -line {^\s*osdi\s+'?\$PDK_ROOT/\$PDK/([^'\s]+)} [obra::read_file [file join $ng .spiceinit]]] {
        lappend files [file join [obra::pdk_root] ihp-sg13g2 $o]
    }
    set todo [list [file join $ng models cornerMOSlv.lib] [file join $ng models cornerCAP.lib]]
    set seen {}
    while {[llength $todo]} {
        set todo [lassign $todo f]
        if {[dict exists $seen $f]} continue
        dict set seen $f 1
        if {![file isfile $f]} { obra::die "kit model file [obra::relpath $f] is missing" }
        lappend files $f
        foreach {- inc} [regexp -all -inline -line -nocase {^\s*\.include\s+(\S+)} [obra::read_file $f]] {
            lappend todo [file join [file dirname $f] [string trim $inc {"'}]]
        }
    }
    set kit_model_memo $files
}

# Read a results file: lines "key value" ('#' comments). Malformed lines are an error.
# A result whose inputs changed since it was written is stale: refused (one line, exit 2) for every caller.
proc obra::read_results {path} {
    if {![file readable $path]} { obra::die "result file $path is missing" }
    set bad [obra::stale_inputs $path]
    if {$bad ne ""} { obra::die "stale result [obra::relpath $path]: $bad (re-run the bench that wrote it)" }
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set d [dict create]
    set n 0
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            obra::die "$path:$n: malformed result line '$line' (expected: key number)"
        }
        dict set d [lindex $line 0] [lindex $line 1]
    }
    return $d
}

# The run folder result file PATH names ("# rundir DIR", written by flow/bench.tcl), checked to exist; a
# file of that run's own (FILE) is found there, never by a typed path. Stops on a missing line or folder.
proc obra::result_rundir {path {file ""}} {
    obra::read_results $path
    if {![regexp -line {^# rundir (\S+)$} [obra::read_file $path] -> rd]} {
        obra::die "[obra::relpath $path] names no run folder (no '# rundir' line): re-run the bench that wrote it"
    }
    set full [obra::input_path $rd]
    if {![file isdirectory $full]} { obra::die "run folder $rd of [obra::relpath $path] is missing: re-run the bench that wrote it" }
    if {$file eq ""} { return $full }
    set f [file join $full $file]
    if {![file readable $f]} { obra::die "[file join $rd $file] (the run of [obra::relpath $path]) is missing" }
    return $f
}

# Read a sign-off report of flow/layout.tcl: lines "CELL key value" (or "key value");
# returns key -> value ('#' lines skipped; a missing file gives an empty dict).
proc obra::read_report {f} {
    if {![file exists $f]} { return {} }
    set h [open $f]; set d {}
    foreach line [split [read $h] \n] {
        if {[string index $line 0] eq "#" || [llength $line] < 2} continue
        dict set d [lindex $line end-1] [lindex $line end]
    }
    close $h; return $d
}

# Port list of .subckt NAME in a SPICE file, '+' continuation lines joined. Stops with one line
# when the file or the subckt is missing.
proc obra::subckt_ports {file name} {
    if {![file readable $file]} { obra::die "netlist $file is missing" }
    set h [open $file]; set text [read $h]; close $h
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $name} {
            return [lrange $line 2 end]
        }
    }
    obra::die "no .subckt $name in $file"
}

# Direction of a port by its name class (all cells share the names): power, ground, inout (bitlines),
# output, input; "" when the name is in no class. Used by the Liberty, LEF and symbol writers.
proc obra::port_direction {port} {
    foreach {re d} {
        {^VDD$} power  {^VSS$} ground  {^(BLB?|RBL)[0-9]*$} inout  {^QB?[0-9]*$} output
        {^(R?WL[0-9]*|D[0-9]*|PCB|WE|RST|RSTB|SAE)$} input
    } { if {[regexp $re $port]} { return $d } }
    return ""
}
proc obra::direction {port} {
    set d [obra::port_direction $port]
    if {$d eq ""} { obra::die "port $port: no direction class (obra::port_direction in flow/common.tcl)" }
    return $d
}
# LEF DIRECTION and USE of a port (power and ground pins are INOUT with USE POWER / GROUND)
proc obra::lef_direction {port} {
    dict get {input INPUT output OUTPUT inout INOUT power INOUT ground INOUT} [obra::direction $port]
}
proc obra::lef_use {port} {
    dict get {input SIGNAL output SIGNAL inout SIGNAL power POWER ground GROUND} [obra::direction $port]
}
