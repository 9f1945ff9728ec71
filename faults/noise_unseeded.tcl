#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): the no-flip bench with ngspice's trnoise source on BL (as first written), whose
# noise ngspice 45 draws from a pool seeded by the process id, not by setseed. Makes
# build/faults/noise_unseeded/nsrsa_noflip_trnoise.cir and runs flow/seed_repeat.tcl on it: the check
# must report that two runs with the same seed differ. Exit 0 = caught.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name noise_unseeded
set deck [obra::read_file [file join $obra::root benches nsrsa_noflip.cir]]
set n1 [regsub -line {^Vbl bls 0 PWL\(.*\)$} $deck {Vbl bls 0 dc {vdd} trnoise({nmarg*in_rms_uv*1e-6*sqrt(2*1k*60f/10p)} 10p 0 0)} deck]
set n2 [regsub -line {^(\s*)alter @vbl\[pwl\] = pv$} $deck {\1echo "(PWL noise removed)"} deck]
if {$n1 != 1 || $n2 != 1} { obra::fault_setup_error $name "Vbl PWL / alter line not found in benches/nsrsa_noflip.cir" }
set dir [file join $obra::root build faults $name]
file mkdir $dir
obra::write_atomic [file join $dir nsrsa_noflip_trnoise.cir] $deck
lassign [obra::fault_run $name [file join $obra::root flow seed_repeat.tcl] [file join $dir nsrsa_noflip_trnoise.cir]] code out
switch -- $code {
    1 {
        # the two runs' sample values are random by design (unseeded): left out, so that the log is the same on every run
        obra::fault_done $name 0 "[regsub { \([^()]*\)$} [lindex [split $out \n] 0] {}] (their values, random by design, left out)"
    }
    0 { obra::fault_done $name 1 [lindex [split $out \n] 0] }
    default { obra::fault_setup_error $name [string trim $out] }
}
