#!/usr/bin/env tclsh
# mc_report.tcl DIR OUT -- merge the Monte Carlo chunks DIR/column_threshold_mc_<corner>_<k>.txt.samples
# (each a fixed seed k) into mean, sigma, min, max of the flip threshold per corner,
# written to OUT, and a histogram per corner to build/plots/nsrsa_mc500_<corner>.png.
source [file join [file dirname [info script]] plot.tcl]
lassign $argv dir out
if {$out eq ""} { obra::die "usage: mc_report.tcl DIR OUT" }
set t "# NSR-SA flip threshold as the column reads (benches/column_threshold.cir, read after a write), Monte Carlo\n"
append t "# (mos_<corner>_mismatch + cap_<corner>_mismatch), schematic; chunks of fixed seeds (seed = chunk number),\n"
append t "# merged; threshold 1000 mV = no flip within 400 mV\n"
append t [format "%-6s %6s %-10s %10s %10s %10s %10s %7s\n" corner nsamp seeds mean_mV sigma_mV min_mV max_mV undef]
foreach c {tt ss ff} {
    set files [lsort -dictionary [glob -nocomplain [file join $dir column_threshold_mc_${c}_*.txt.samples]]]
    if {![llength $files]} { obra::die "no Monte Carlo chunks for $c in $dir" }
    set v {}; set seeds {}
    foreach f $files {
        regexp {_(\d+)\.txt\.samples$} $f -> k; lappend seeds $k
        set h [open $f]
        foreach line [split [read $h] \n] {
            if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue
            lappend v [lindex $line 1]
        }
        close $h
    }
    set n [llength $v]
    set und [llength [lsearch -all -exact -real $v 1000]]
    set m [expr {[tcl::mathop::+ {*}$v]/double($n)}]
    set s2 0.0; foreach x $v { set s2 [expr {$s2 + ($x-$m)**2}] }
    set sig [expr {sqrt($s2/($n-1))}]
    append t [format "%-6s %6d %-10s %10.2f %10.3f %10.2f %10.2f %7d\n" $c $n [lindex $seeds 0]..[lindex $seeds end] \
        $m $sig [tcl::mathfunc::min {*}$v] [tcl::mathfunc::max {*}$v] $und]
    obra::plot_hist [file join $obra::root build plots nsrsa_mc500_$c.png] \
        "NSR-SA threshold, $c, $n samples: mean [format %.1f $m] mV, sigma [format %.2f $sig] mV" "BL discharge that flips QB (mV)" $v 25
}
obra::write_atomic $out $t
puts -nonewline $t
