#!/usr/bin/env tclsh
# seed_repeat.tcl ?DECK? -- the check that a Monte Carlo run repeats for its seed: runs the no-flip
# bench (mismatch and bitline noise, 2 samples, seed 3, tt) twice and compares the per-sample
# figures. DECK defaults to benches/nsrsa_noflip.cir (a planted fault passes its faulty copy).
# Prints one line; exit 0 = the two runs agree, 1 = they differ, 3 = a run failed.
source [file join [file dirname [info script]] common.tcl]
set deck [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $obra::root benches nsrsa_noflip.cir]}]
set noise [file join $obra::root build results nsrsa_noise_tt.txt]
if {![file exists $noise]} { obra::die "$noise missing (run: make sim)" }
set tag [file rootname [file tail $deck]]
set outs {}
foreach k {1 2} {
    set f [file join $obra::root build seedrep ${tag}_$k.txt]
    file mkdir [file dirname $f]
    if {[catch {exec tclsh [file join $obra::root flow bench.tcl] $deck tt -mismatch 1 -param nmc=2 -param seed=3 \
            -tag seedrep_${tag}_$k -param in_rms_uv=@$noise -param nmarg=6 -out $f 2>@1} err]} {
        puts "seed_repeat: run $k failed: [lindex [split $err \n] end]"; exit 3
    }
    set h [open $f.samples]; lappend outs [string trim [read $h]]; close $h
}
if {[lindex $outs 0] eq [lindex $outs 1]} {
    puts "seed_repeat: [file tail $deck] seed 3: both runs give the same samples"; exit 0
}
puts "seed_repeat: [file tail $deck] seed 3: the samples differ between two runs ([join [lrange [split [lindex $outs 0] \n] end end] {}] vs [join [lrange [split [lindex $outs 1] \n] end end] {}])"
exit 1
