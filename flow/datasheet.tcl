#!/usr/bin/env tclsh
# datasheet.tcl ?-results DIR? ?-post DIR? ?-out FILE? -- views/datasheet.md = views/datasheet.in.md +
# the measured tables, copied, never typed:
#   the spec table pre / post-layout: spec/check.tcl -stage all over build/results and build/results_post
#     (-results / -post for other folders; `make views` builds them: sim and mc-spec, schematic and
#     extracted, and pex for the layout rows)
#   the reports `make` commits: reports/spec_xcorners.txt, threshold.txt, threshold_post.txt,
#     nsrsa_mc500.txt, access_3sigma.txt, latch_vs_nsrsa.txt, column8t.txt, areas.txt, drc.txt, lvs.txt,
#     spec_nsrsa2.txt (the amplifier's version 2, `make v2`)
#   the amplifier's version 2 against today's: the ports and the devices whose size differs, read from
#     cells/nsrsa/nsrsa.spice and cells/nsrsa2/nsrsa2.spice
# A missing input (the template, a report, a figure the spec check finds MISSING, a stale result)
# stops with one line (exit 2) and leaves the datasheet as it was; -out FILE writes FILE instead.
source [file join [file dirname [info script]] common.tcl]
set root $obra::root
set opt [dict create -results [file join $root build results] -post [file join $root build results_post] \
    -out [file join $root views datasheet.md]]
if {[llength $argv] % 2} { obra::die "usage: datasheet.tcl ?-results DIR? ?-post DIR? ?-out FILE?" }
foreach {k v} $argv {
    if {![dict exists $opt $k]} { obra::die "usage: datasheet.tcl ?-results DIR? ?-post DIR? ?-out FILE? (unknown option '$k')" }
    dict set opt $k [file normalize $v]
}
proc slurp {rel} {
    set f [file join $::root $rel]
    if {![file readable $f]} { obra::die "datasheet input $rel is missing (make writes it; nothing written)" }
    string trimright [obra::read_file $f]
}
set t [slurp views/datasheet.in.md]
lassign [obra::run tclsh [file join $root spec check.tcl] -results [dict get $opt -results] \
    -post [dict get $opt -post] -stage all -title "pre / post-layout"] rc spec
set spec [string trimright $spec]
if {$rc ni {0 1}} {
    obra::die "spec check failed (exit $rc): [lindex [split [string trim $spec] \n] end] (nothing written)"
}
set miss [lsearch -all -inline [split $spec \n] *MISSING*]
if {[llength $miss]} {
    regexp {^\S+} [lindex $miss 0] first
    obra::die "spec check: [llength $miss] rows with a MISSING figure (first: $first): make views builds them (nothing written)"
}
# the corners with the MiM corner each is paired with: the corner rows of the spec table, copied
set xc {}
namespace eval dscorners { proc row {args} {}; proc corner {name body} { lappend ::xc $name $body } }
if {[catch {namespace eval dscorners [list source [file join $root spec table.tcl]]} err]} { obra::die "spec/table.tcl: $err (nothing written)" }
set ct "| corner | MOS models | MiM capacitors | temperature | supply |\n|---|---|---|---|---|\n"
foreach {n b} $xc { append ct "| $n | [dict get $b mos] | [dict get $b cap] | [dict get $b temp] °C | [dict get $b vdd] V |\n" }
append t "\n\n## Corners (the corner rows of spec/table.tcl)\n\nThe slow MOS corner runs with the worst-case MiM (`cap_wcs`: the largest C1, CK, C2), the fast one with the best-case MiM (`cap_bcs`), every other with the typical MiM; the benches and the independent second simulation (`flow/xcheck.tcl`) read these pairs.\n\n$ct"
append t "\n\n## Specification table (schematic / extracted)\n\n```\n$spec\n```\n"
append t "\n## Extra corners: fs / sf (1.20 V, 27 °C) under the typical rows, ss_cold (1.08 V, −40 °C) under the ss rows, ff_hot (1.32 V, 125 °C) under the ff rows\n\n```\n[slurp reports/spec_xcorners.txt]\n```\n"
append t "\n## Threshold: the column read (spec) beside the amplifier alone with BL driven (schematic, then extracted)\n\n```\n[slurp reports/threshold.txt]\n\n[slurp reports/threshold_post.txt]\n```\n"
append t "\n## Threshold Monte Carlo (500 samples per corner)\n\n```\n[slurp reports/nsrsa_mc500.txt]\n```\n"
append t "\n## Access time, NSR-SA vs latch SA (information)\n\n```\n[slurp reports/access_3sigma.txt]\n```\n"
append t "\n## NSR-SA vs latch SA with its real strobe (information; reports/latch_vs_nsrsa.txt)\n\n```\n[slurp reports/latch_vs_nsrsa.txt]\n```\n"
append t "\n## 8T read-port column (reports/column8t.txt)\n\n```\n[slurp reports/column8t.txt]\n```\n"
append t "\n## Layout\n\n```\n[slurp reports/areas.txt]\n[slurp reports/drc.txt]\n[slurp reports/lvs.txt]\n```\n"

# ---- the amplifier, version 2 (issue 49): the prose says why; the ports, the devices that changed and the rows
# are read from the netlists and reports/spec_nsrsa2.txt (make v2), never typed
# the devices of .subckt CELL in REL: name -> {model params}
proc subckt_devices {rel cell} {
    set text [slurp $rel]
    regsub -all {\n\+} $text " " text
    set in 0; set devs {}
    foreach line [split $text \n] {
        # only .subckt, .ends and X lines are read as lists (a comment may hold any text)
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> n]} { set in [expr {$n eq $cell}]; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.ends\M} $line]} { return $devs }
        if {![regexp -nocase {^x} $line]} continue
        set params [lsearch -all -inline -glob [lrange $line 1 end] *=*]
        set plain [lsearch -all -inline -not -glob [lrange $line 1 end] *=*]
        dict set devs [string range [lindex $line 0] 1 end] [list [lindex $plain end] $params]
    }
    obra::die "no .subckt $cell ... .ends in $rel (nothing written)"
}
set d1 [subckt_devices cells/nsrsa/nsrsa.spice nsrsa]
set d2 [subckt_devices cells/nsrsa2/nsrsa2.spice nsrsa2]
set p1 [obra::subckt_ports [file join $root cells nsrsa nsrsa.spice] nsrsa]
set p2 [obra::subckt_ports [file join $root cells nsrsa2 nsrsa2.spice] nsrsa2]
set dt "| device | model | nsrsa | nsrsa2 |\n|---|---|---|---|\n"
foreach n [lsort -dictionary [lsort -unique [concat [dict keys $d1] [dict keys $d2]]]] {
    set a [expr {[dict exists $d1 $n] ? [dict get $d1 $n] : ""}]
    set b [expr {[dict exists $d2 $n] ? [dict get $d2 $n] : ""}]
    if {$a eq $b} continue
    set m [lindex [expr {$b ne "" ? $b : $a}] 0]
    append dt "| $n | `$m` | [expr {$a eq "" ? "—" : [join [lindex $a 1]]}] | [expr {$b eq "" ? "—" : [join [lindex $b 1]]}] |\n"
}
set ports [expr {$p1 eq $p2 ? "`[join $p2]`, as `nsrsa`'s" : "`[join $p2]` (`nsrsa`: `[join $p1]`)"}]
append t {
## The amplifier, version 2: what changed from 45 nm and why

`nsrsa2` (`cells/nsrsa2/nsrsa2.spice`, issue 49) is a schematic beside `nsrsa` and has no layout yet (issue 22
draws it): the column, the tile, the LEF and the Liberty above use `nsrsa`, and every table above this section is
`nsrsa`'s.
}
append t "Ports (subckt order): $ports; symbol `views/sym/nsrsa2.sym`.\nIt has no bias input.\n"
append t {
**What the 45 nm amplifier relies on** (Verma & Chandrakasan, "A High-Density 45nm SRAM Using Small-Signal
Non-Strobed Regenerative Sensing", ISSCC 2008, paper 21.3):
- *Its regeneration time.* Once M7 turns on, X and Y regenerate sharply, in under 100 ps, and the strong
  overdrive on M5 changes QB quickly (the paragraph on reset and regeneration, Fig. 21.3.3); its inverters are
  nearly minimum-sized, so its delay follows logic (the list of the NSR-SA's features).
- *Its offset compensation.* In reset, negative feedback holds each inverter at its trip point minus its input
  offset, stored on C1/C2; only M7's offset remains, divided by gm·ro + (gm·ro)² (the paragraph on offset
  compensation). The reset X/Y voltages set how much discharge triggers regeneration: chosen by the inverters'
  strength ratios (the same paragraph), trimmed on the test chip by parallel current sources (the paragraph on the
  test chip).
- *Its supply.* A low-power 45 nm process (the opening paragraph); the text states no supply voltage, and its
  simulated waveforms are at the slow-process, low-voltage condition (Fig. 21.3.3). Reset power 19 µW per
  amplifier (the paragraph on the measurements).

**What differs in SG13G2 at 1.2 V** (today's `nsrsa`):
- *X slews in weak inversion.* The threshold is a delayed step through CK (the table "What changed from the 45 nm
  original" above). After the step lands the inverters run away from their trip points before WL, and the read
  has to slew X and Y back; at ss_cold (1.08 V, −40 °C) inverter 1 sits in weak inversion at its trip point and
  slews X slowly, with little current to do it (`analysis/hand_report.md`, section 6; the `wl_to_qb` rows above).
- *The inverters bias themselves at their trip points.* Their reset current is what the corner gives two
  self-biased inverters (`analysis/hand_report.md`, reset power per corner): largest at the fast corners, which
  the reset power limit bounds (row `reset_power`), smallest at the slow ones, where the same current sets each
  stage's speed (row `wl_to_qb`). Current bought for speed at ss_cold is paid at ff_hot (`analysis/hand_report.md`,
  section 4).
- *The output stage drives a real load.* QB is rated for the next stage the macro expects and 5 fF more (Timing
  rules, above). `nsrsa`'s output stage is sized for its trip on Y, below Y's reset level so QB stays low at
  release (`analysis/hand_report.md`, section 6 c), not for that load.

**The four changes of `nsrsa2`** (its header, `cells/nsrsa2/nsrsa2.spice`, gives the reasons; every candidate
tried, with its figures: `analysis/nsrsa2_candidates.md` and `analysis/hand_report.md`):
1. *The output stage sized for its real load* (the next stage and 5 fF): wider series PMOS M5/M6 and NMOS M8, M9.
   M8 is wide enough that the trip of the NOR of Y and D1 stays below Y's reset level at every corner, so QB is
   still low at release. What it costs: the supply bounce of sixteen amplifiers released together rises (rows
   `bounce`, `bounce_over` in the report below, on the list of what is not yet met).
2. *Both inverters longer* (M1/M2, M3/M4): less reset current through the self-biased stages.
3. *C1 of 20 units* (was 17): a smaller offset step, so a lower threshold at every corner (the slow corners most in
   mV); the drawn array needs room for three more units.
4. *The delay stage MD1/MD2 shorter*: the wider output gates load D1 and made the step land later; the shorter
   devices put it back before the precharge turns off at ss (row `step_margin`).

No bias: the tailed variants (tails on the inverters, fed from ideal current sources standing in for a shared bias)
were faster and flatter on six corners but failed at ff_hot (`analysis/hand_report.md`), so no bias generator was
drawn and both inverters still bias themselves at their trip points, as in `nsrsa`.

Devices whose size differs, read from the two netlists (`cells/nsrsa/nsrsa.spice`, `cells/nsrsa2/nsrsa2.spice`):

}
append t $dt
append t "\nIts rows at the seven corners: its schematic among the other cells extracted, its wiring estimated from\n`nsrsa`'s extraction (`flow/wire_est.tcl`), against the specification's limits and issue 49's targets\n(`reports/spec_nsrsa2.txt`, `make v2`):\n\n```\n[slurp reports/spec_nsrsa2.txt]\n```\n"
# no machine path in the committed datasheet: paths under the project print relative to it
set out [dict get $opt -out]
obra::write_atomic $out [string map [list "$root/" ""] $t]
puts "datasheet: [obra::relpath $out] written"
