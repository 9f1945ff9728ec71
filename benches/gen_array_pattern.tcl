#!/usr/bin/env tclsh
# gen_array_pattern.tcl -- writes benches/array_pattern.cir (checkerboard pattern test
# of cells/array16). The deck is generated: edit this script and rerun
# `tclsh benches/gen_array_pattern.tcl`, never the deck by hand.
set here [file dirname [file normalize [info script]]]
set N 16
# slot timing, ns (edges 50 ps)
set Tw 3.5;  # write slot: PCB low 0-1.0 | WE 1.1-3.1 | WL 1.3-2.9
set Tr 9.4;  # read slot:  PCB low 0-6.7 (held through the offset step), RST high 0-5.5 (as column_read) | WL 6.8-9.1 (RSTB up 1.3 ns before) | SAE 7.3-9.3
set tedge 0.05
# the tran step (also the largest internal step) of each form is chosen by a count of time points:
# the form's length over its count, rounded up to a whole ps (short: 51.6 ns / 2600 -> 20 ps; word:
# 25.8 ns / 1300 -> 20 ps, the short form's step, so that row 15 is read alike in both; full:
# 412.8 ns / 4200 -> 99 ps)
set npts  2600; # short form (short=1): time points of the step
set nptsw 1300; # word form (short=2)
set nptsf 4200; # full form (short=0)
# the forms: the value of the parameter short that selects each, the rows it writes and reads, and
# the factor (a polynomial in short, 1 for its own value of 0, 1, 2 and 0 for the other two) scaling
# its stimuli; the deck's .control section reads each form's rows in this order.
# A PWL source's edges are time points (breakpoints) of the run even where its factor is 0: the short
# and full forms have always run with each other's edges (their committed figures were made so), while
# the word form's sources get a delay td that is 0 in their own form and past the end of the longest
# form (tdoff) in the others, so that they add no time point to them (without it the short form's
# t_wl_qb_max_ps at tt moved from 511.64 to 511.76 ps)
set tdoff 1000; # ns
set forms {
    short {short 1 rows {0 15} scale {short*(2-short)} td {}}
    word  {short 2 rows {15} scale {short*(short-1)/2} td {{short == 2 ? 0 : TDOFF}}}
    full  {short 0 rows {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} scale {(1-short)*(2-short)/2} td {}}
}

# Per form: the list of slots {type row pattern} and, per signal, a list of {t level}
proc schedule {rows} {
    set sl {}
    foreach p {0 1} {
        foreach r $rows { lappend sl [list W $r $p] }
        foreach r $rows { lappend sl [list R $r $p] }
    }
    return $sl
}
proc waves {rows} {
    global Tw Tr N
    set t 0.0
    set w [dict create]
    foreach s {pcb we rst rstb sae de do} { dict set w $s {} }
    for {set r 0} {$r < $N} {incr r} { dict set w wl$r {} }
    foreach slot [schedule $rows] {
        lassign $slot ty r p
        if {$ty eq "W"} {
            dict lappend w pcb [list $t 0] [list [expr {$t+1.0}] 1]
            dict lappend w we  [list [expr {$t+1.1}] 1] [list [expr {$t+3.1}] 0]
            dict lappend w wl$r [list [expr {$t+1.3}] 1] [list [expr {$t+2.9}] 0]
            dict lappend w rst [list $t 1]
            dict lappend w rstb [list $t 0]
            # checkerboard bit(r,c) = (r+c+p) mod 2: even columns on node de, odd on do
            dict lappend w de [list $t [expr {($r+$p)%2}]]
            dict lappend w do [list $t [expr {($r+$p+1)%2}]]
            set t [expr {$t+$Tw}]
        } else {
            dict lappend w pcb [list $t 0] [list [expr {$t+6.7}] 1]
            dict lappend w rst [list $t 1] [list [expr {$t+5.5}] 0]
            dict lappend w rstb [list $t 0] [list [expr {$t+5.5}] 1]
            dict lappend w wl$r [list [expr {$t+6.8}] 1] [list [expr {$t+9.1}] 0]
            dict lappend w sae [list [expr {$t+7.3}] 1] [list [expr {$t+9.3}] 0]
            set t [expr {$t+$Tr}]
        }
    }
    return [list $w $t]
}
# PWL text from {t level} changes (initial level = level at t=0 if given, else 0);
# lev1 is the text of a logic 1
proc pwl {changes lev1} {
    global tedge
    set cur 0; set pts {}
    if {[llength $changes] && [lindex $changes 0 0] == 0} { set cur [lindex $changes 0 1]; set changes [lrange $changes 1 end] }
    set L [expr {$cur ? $lev1 : 0}]
    lappend pts "0 $L"
    foreach ch $changes {
        lassign $ch t v
        if {$v == $cur} continue
        set L0 [expr {$cur ? $lev1 : 0}]; set L1 [expr {$v ? $lev1 : 0}]
        lappend pts "[format %.3fn $t] $L0" "[format %.3fn [expr {$t+$tedge}]] $L1"
        set cur $v
    }
    set s "PWL("; set line ""
    set out {}
    foreach p $pts {
        if {[string length "$line $p"] > 80} { lappend out $line; set line "+" }
        append line " $p"
    }
    lappend out "$line)"
    return "PWL([string trimleft [join $out \n]]"
}

# per form: its waves (w), length in ns (T) and tran step in ps (step)
foreach {form cnt} [list short $npts word $nptsw full $nptsf] {
    lassign [waves [dict get $forms $form rows]] wv T
    dict set forms $form w $wv
    dict set forms $form T $T
    dict set forms $form step [expr {int(ceil($T*1000.0/$cnt - 1e-9))}]
}
set Ts [dict get $forms short T]; set Tw2 [dict get $forms word T]; set Tf [dict get $forms full T]
set tstep [dict get $forms short step]; set tstepw [dict get $forms word step]; set tstepf [dict get $forms full step]
if {$Tf >= $tdoff} { error "the full form ($Tf ns) outlasts the word form's idle delay ($tdoff ns): raise tdoff" }
# the deck's budget per analysis (flow/ngspice.tcl): 4x the most seen at any corner, schematic or
# extracted, short or full form (short: 3197 points, 9448 iterations; full, at ss: 7808 points, 26802;
# the word form, half the short one, lies within it)
set budget_points 32000
set budget_iter 110000

set d {}
append d "* array_pattern -- checkerboard pattern test of cells/array16 (transistor level).\n"
append d "* budget: points=$budget_points iterations=$budget_iter\n"
append d "* GENERATED by benches/gen_array_pattern.tcl -- do not edit; rerun the script.\n"
append d "* array16 (16 x 16 bitcells + per-column precharge, wdrv, nsrsa; latchsa on even columns)\n"
append d "*  is the top 16 rows of a 128-cell bitline. Per bitline, for the other 112 cells + wire:\n"
append d "*  CBL = CBLB = 55 fF (column_read's 60 fF for 127 cells x 112/127 = 52.9 fF, plus\n"
append d "*  ~1.4 fF wire over the 16 real rows), and their leakage as in column_read: one kit NMOS\n"
append d "*  W/L = 0.30/0.13, m = 112, gate at 0, from BL to VSS (worst case for reading 1).\n"
append d "* Pattern (bit = value stored on the BL side, Q): bit(r,c) = (r+c) mod 2.\n"
append d "*  W0: write the checkerboard to every row under test (one word per write, all 16 wdrv on)\n"
append d "*  R0: read them back through the NSR-SAs; W1: write the inverse; R1: read back.\n"
append d "*  short=1 (default): rows 0 and 15, [format %.1f $Ts] ns; short=2: row 15 alone (W R W R), [format %.1f $Tw2] ns;\n"
append d "*  short=0: rows 0..15, [format %.1f $Tf] ns. Any other value of short stops the run with an error.\n"
append d "*  The three forms' stimuli are below as three series PWL sources per signal (_s, _w, _f), each\n"
append d "*  scaled by a factor that is 1 for its own form and 0 for the other two:\n"
foreach form {short word full} {
    append d "*    $form (short=[dict get $forms $form short]): [dict get $forms $form scale]\n"
}
append d "*  A source's edges are time points of the run even where its factor is 0. The short and full\n"
append d "*  forms run with each other's edges, as they always have; the word form's sources are delayed\n"
append d "*  (td) past the end of the longest form when short != 2, so they add no time point to the others.\n"
append d "*  Cells start (.ic) in the inverse checkerboard, so the first write flips every cell.\n"
append d "* Simulator: KLU, method=gear (trapezoidal hit 'timestep too small' at 205.3 ns in the full\n"
append d "*  form at tt); tran step = largest internal step, the form's length over a count of time points\n"
append d "*  ($npts short, $nptsw word, $nptsf full): $tstep ps short, $tstepw ps word, $tstepf ps full (at tt the short form's\n"
append d "*  t_wl_qb_max_ps moves by ~1 ps from 10 to 20 ps and ~+11 ps at 100 ps).\n"
append d "* Slots (ns, 50 ps edges): write $Tw: PCB low 0-1.0, WE 1.1-3.1, WL 1.3-2.9 (NSR-SA held in reset);\n"
append d "*  read $Tr: PCB low 0-6.7 (held until 0.1 ns before WL, as column_read), RST high 0-5.5, WL 6.8-9.1 (RSTB rises 1.3 ns before WL), SAE 7.3-9.3.\n"
append d "*  The reset after a write or a read lasts 5.5 ns from the precharge start, as in column_read:\n"
append d "*  C1 couples the full BL swing onto A, which must re-settle (datasheet t_RST, bench nsrsa_wthreshold).\n"
append d "* Read decision: NSR-SA bit = 0 if max QB in \[WL rise, slot end - 50 ps\] > VDD/2, else 1.\n"
append d "*  Latch SA (even columns): bit = Q at slot end - 150 ps (> VDD/2 = 1).\n"
append d "* Figures: errors (NSR-SA bit mismatches), bits_read, latch_errors, latch_bits_read,\n"
append d "*  t_wl_qb_max_ps (slowest read 0: WL 50% -> QB VDD/2, over the correctly read zeros),\n"
append d "*  qb_read1_max_mv (highest QB seen while reading a 1; 0 if none);\n"
append d "*  form (the value of short), words_read (the words read: rows x 2 patterns);\n"
append d "*  per word read (row r, pattern p: 0 the checkerboard, 1 its inverse), and for those only:\n"
append d "*  word_r<r>_p<p>_bits, word_r<r>_p<p>_errors (NSR-SA mismatches), word_r<r>_p<p>_latch_errors,\n"
append d "*  word_r<r>_p<p>_t_wl_qb_ps (the word's slowest correctly read 0, as t_wl_qb_max_ps; 0 if none);\n"
append d "*  one echo line 'MISMATCH row r col c wrote w read x' per NSR-SA mismatch\n"
append d "*  ('LATCH_MISMATCH row r col c wrote w read x' for the latch SAs).\n"
append d ".include setup.inc\n"
append d "* the array netlist, relative to the run folder build/runs/<run>/. A netlist given with\n"
append d "* -netlist (setup.inc, read first) that defines array16 takes precedence: ngspice keeps the\n"
append d "* first definition and ignores this one with a warning (used by faults/array_weak_cell.tcl).\n"
append d ".include ../../../cells/array16/array16.spice\n"
append d "VDD vdd 0 {vdd}\nVSS vss 0 0\n"
set sigs {pcb we rst rstb sae de do}
for {set r 0} {$r < $N} {incr r} { lappend sigs wl$r }
# per signal: s -> s_m (short form), s_m -> s_n (word form), s_n -> 0 (full form)
foreach s $sigs {
    foreach {form sfx a b} [list short s $s ${s}_m word w ${s}_m ${s}_n full f ${s}_n 0] {
        set td [string map [list TDOFF ${tdoff}n] [dict get $forms $form td]]
        append d "V${s}_$sfx $a $b [pwl [dict get $forms $form w $s] "{vdd*[dict get $forms $form scale]}"][expr {$td eq "" ? "" : " td=$td"}]\n"
    }
}
set xa "XA"
for {set r 0} {$r < $N} {incr r} { append xa " wl$r" }
for {set c 0} {$c < $N} {incr c} { append xa [expr {$c%2 ? " do" : " de"}] }
for {set c 0} {$c < $N} {incr c} { append xa " qb$c" }
for {set k 0} {$k < $N/2} {incr k} { append xa " q$k" }
for {set c 0} {$c < $N} {incr c} { append xa " bl$c" }
for {set c 0} {$c < $N} {incr c} { append xa " blb$c" }
append xa " pcb we rst rstb sae vdd vss array16"
set xl {}; set line ""
foreach tok $xa { if {[string length "$line $tok"] > 90} { lappend xl $line; set line "+" }; append line " $tok" }
lappend xl $line
append d [string trimleft [join $xl \n]] \n
for {set c 0} {$c < $N} {incr c} {
    append d "CBL$c bl$c 0 55f\nCBLB$c blb$c 0 55f\n"
    append d "XLK$c bl$c 0 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=112\n"
}
for {set r 0} {$r < $N} {incr r} {
    set ic ".ic"
    for {set c 0} {$c < $N} {incr c} {
        set b [expr {($r+$c+1)%2}]
        append ic " v(xa.xr${r}c$c.q)=[expr {$b ? {{vdd}} : 0}] v(xa.xr${r}c$c.qb)=[expr {$b ? 0 : {{vdd}}}]"
        if {$c == 7} { append ic "\n+" }
    }
    append d $ic \n
}
set cols {}; for {set c 0} {$c < $N} {incr c} { lappend cols $c }
set pairs {}; for {set k 0} {$k < $N/2} {incr k} { lappend pairs $k }
append d ".control
option klu
option method=gear
let vh = vdd0/2
let tw = $Tw
let tr = $Tr
let n = 0
set rows = ( )
[join [lmap f {short word full} {string cat "if short = [dict get $forms $f short]
  tran [dict get $forms $f step]p [format %.1f [dict get $forms $f T]]n
  rusage totiter traniter tranpoints
  set rows = ( [dict get $forms $f rows] )
  let n = [llength [dict get $forms $f rows]]
end
"}] ""]if n < 1
  echo \"Error: short=\$&short selects no form of array_pattern (0 full, 1 rows 0 and 15, 2 row 15)\"
end
let vh = vdd0/2
let nerr = 0
let nbits = 0
let lerr = 0
let lbits = 0
let tqmax = 0
let q1max = 0
foreach p 0 1
  let i = 0
  foreach r \$rows
    let t0 = 1e-9*(n*tw + \$p*n*(tw + tr) + i*tr)
    let ta = t0 + 6.8e-9
    let tb = t0 + (tr - 0.05)*1e-9
    let tq = t0 + (tr - 0.15)*1e-9
    let wbits = 0
    let werr = 0
    let wlerr = 0
    let wtq = 0
    foreach c $cols
      let s = \$r + \$c + \$p
      let w = s - 2*floor(s/2)
      meas tran qbm max v(qb\$c) from=\$&ta to=\$&tb
      let x = 1
      if qbm > vh
        let x = 0
      end
      let nbits = nbits + 1
      let wbits = wbits + 1
      if w < 0.5
        if qbm > vh
          meas tran tqb when v(qb\$c)=\$&vh rise=1 td=\$&ta
          let dq = tqb - ta - 25e-12
          if dq > tqmax
            let tqmax = dq
          end
          if dq > wtq
            let wtq = dq
          end
        end
      else
        if qbm > q1max
          let q1max = qbm
        end
      end
      if abs(x - w) > 0.5
        let nerr = nerr + 1
        let werr = werr + 1
        echo \"MISMATCH row \$r col \$c wrote \$&w read \$&x\"
      end
    end
    foreach k $pairs
      let s = \$r + 2*\$k + \$p
      let w = s - 2*floor(s/2)
      meas tran ql find v(q\$k) at=\$&tq
      let x = 0
      if ql > vh
        let x = 1
      end
      let lbits = lbits + 1
      if abs(x - w) > 0.5
        let lerr = lerr + 1
        let wlerr = wlerr + 1
        let cc = 2*\$k
        echo \"LATCH_MISMATCH row \$r col \$&cc wrote \$&w read \$&x\"
      end
    end
    * the word's figures (the braces end the variable's name: \$r_p would be a variable r_p)
    let wtps = 1e12*wtq
    echo \"RESULT word_r{\$r}_p{\$p}_bits \$&wbits\"
    echo \"RESULT word_r{\$r}_p{\$p}_errors \$&werr\"
    echo \"RESULT word_r{\$r}_p{\$p}_latch_errors \$&wlerr\"
    echo \"RESULT word_r{\$r}_p{\$p}_t_wl_qb_ps \$&wtps\"
    let i = i + 1
  end
end
let nwords = 2*n
echo \"RESULT form \$&short\"
echo \"RESULT words_read \$&nwords\"
echo \"RESULT errors \$&nerr\"
echo \"RESULT bits_read \$&nbits\"
let tqps = 1e12*tqmax
let q1mv = 1000*q1max
echo \"RESULT t_wl_qb_max_ps \$&tqps\"
echo \"RESULT qb_read1_max_mv \$&q1mv\"
echo \"RESULT latch_errors \$&lerr\"
echo \"RESULT latch_bits_read \$&lbits\"
.endc
.end
"
set out [file join $here array_pattern.cir]
set f [open $out.tmp w]; puts -nonewline $f $d; close $f
file rename -force $out.tmp $out
puts "wrote $out (short [format %.1f $Ts] ns, word [format %.1f $Tw2] ns, full [format %.1f $Tf] ns)"
