# spec/notmet.tcl -- the one list of what is not yet met: every failing figure of a spec row, and every
# cell, feature or planted fault of the brief (or of an open issue) not built yet. It is empty only when
# all are met; `make release` refuses while it holds an entry (flow/notmet.tcl release), and the README's
# status block is written from it (flow/notmet.tcl readme -write; make test checks it).
#
#   notmet ROW CORNER STAGE {measured X limit L reason TEXT issue TITLE}
#       a spec row's figure that fails, STAGE pre = schematic / post = extracted. spec/check.tcl prints it
#       as NOT MET (it does not fail the check); a listed figure that passes fails the check (the list
#       cannot go stale); a failing figure not listed fails it; an impossible figure fails whatever.
#   item ID {what TEXT best TEXT reason TEXT issue TITLE check COMMAND}
#       a cell, feature or planted fault not built yet. COMMAND (run from the project root) prints the
#       figure today and exits 1 while the item is unbuilt or unmet; make test runs every item's check
#       (flow/notmet.tcl items), and an item whose check passes fails CI until it is taken off the list.
#       best: the best figure or state so far (the check prints today's).
# ISSUE names the open issue that will close the entry, by its number and title.

# ---- spec rows ---------------------------------------------------------------------------------
# sa_area: the NSR-SA as drawn (every layer) is 5.88 x 26.56 um; its abutment box (prBoundary, the
# pitch) 5.52 x 26.56 = 146.6 um2 and its share of the tile's SA row 147.8 um2 are inside the limit,
# but the p+ guard ring and its implant overhang the two-column pitch by 0.15-0.18 um a side. The layout
# figure is held at both stages (build/results and build/results_post carry the same file).
notmet sa_area tt pre {
    measured 156.2 limit "<= 150 um2"
    reason "drawn extent 5.88 x 26.56 um (ring overhang); box 146.6, row share 147.8 um2"
    issue "#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn"
}
notmet sa_area tt post {
    measured 156.2 limit "<= 150 um2"
    reason "the same drawn extent, held with the extracted results"
    issue "#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn"
}

# ---- items of the brief and of the open issues -----------------------------------------------
# The column threshold read at a real cell's discharge rate (issue 20: the 100 ps charge packet gave the amplifier
# more time at the slow corners than a real read does; a real extracted cell's read, tests/xcheck_figures.tcl,
# agrees with the new figure within 2 mV): above the limit at ss_cold after extraction. The schematic passes (114 mV).
notmet threshold ss_cold post {
    measured 122.467 limit "60..120 mV"
    reason "read after a read of 0 at the extracted cell's current (43 uA at ss): the slow amplifier at -40 C needs more signal within 2 ns of WL; a real extracted cell's read gives 124.4 mV"
    issue "#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job"
}
notmet threshold_write ss_cold post {
    measured 120.3 limit "60..120 mV"
    reason "read after a full-swing write at the extracted cell's current: 0.3 mV over; a real extracted cell's read gives 121.9 mV"
    issue "#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job"
}
notmet 8t_threshold ss_cold post {
    measured 126.09 limit "60..120 mV"
    reason "the 8T column read at the read port's current (RBL discharged at 8T cell's rate): the same slow amplifier at ss_cold"
    issue "#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job"
}
# The 8T sigma row at ss (issue 47: held at tt, ss and ff since then, and by make xcorners at the extra corners;
# before, at tt alone): after extraction one sample of 40 (seed 1, sample 23) fails the write of the opposite data
# under mismatch at ss and at ss_cold, and its read then flips at 0.22 mV; the other 39 samples give sigma 3.19 mV
# (ss) and 7.58 mV (ss_cold). The write under mismatch is issue 25's.
notmet 8t_threshold_sigma ss post {
    measured 17.2743 limit "<= 15 mV"
    reason "sample 23 of 40 (seed 1): the write of the opposite data fails under mismatch and the read flips at 0.22 mV; the other 39 give sigma 3.19 mV"
    issue "#25 Bitcell margins under mismatch at every corner, and the write that fails under mismatch at ss"
}
notmet 8t_threshold_sigma ss_cold post {
    measured 22.4351 limit "<= 15 mV"
    reason "the same sample 23 of 40 (seed 1): its write fails under mismatch and the read flips at 0.23 mV; the other 39 give sigma 7.58 mV"
    issue "#25 Bitcell margins under mismatch at every corner, and the write that fails under mismatch at ss"
}
notmet 8t_threshold_write ss_cold post {
    measured 130.147 limit "60..120 mV"
    reason "the 8T column after a full-swing write at the read port's current, ss_cold extracted"
    issue "#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job"
}

# The threshold rows under the tile's supply (issue 21; issue 48: the kit's high-end wiring at the corner's temperature,
# the cells' return through the write-driver strap, the decoupling of a decap ring with its series resistance; the
# amplifier with the worst droop and the one with the largest overshoot each replayed): at ss_cold after extraction
# both reads stand over the limit as they do without the bounce (above), under either sign (the same amplifier,
# column 0 in the read of a 0, has both there). The read after a write sits at the limit: 119.89 mV with the supply
# replayed at 0.1 mV, 120.36 mV at 0.5 mV (the make test budget's thinning, flow/bounce_replay.tcl).
notmet threshold_bounce ss_cold post {
    measured 122.954 limit "60..120 mV"
    reason "the ss_cold threshold without the bounce is already 122.5 mV (listed above); the droop (10.1 mV at column 0) adds 0.5 mV"
    issue "#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job"
}
notmet threshold_bounce_over ss_cold post {
    measured 122.954 limit "60..120 mV"
    reason "the same amplifier (column 0, the read of a 0) has the largest overshoot at ss_cold (10.1 mV): the same replay as the droop row"
    issue "#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job"
}
notmet threshold_write_bounce ss_cold post {
    measured 120.356 limit "60..120 mV"
    reason "the ss_cold read after a write without the bounce is already 120.3 mV (listed above); column 0's supply (droop and overshoot alike there) leaves it at the limit"
    issue "#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job"
}
notmet threshold_write_bounce_over ss_cold post {
    measured 120.356 limit "60..120 mV"
    reason "the ss_cold read after a write without the bounce is already 120.3 mV (listed above); column 0's supply (droop and overshoot alike there) leaves it at the limit"
    issue "#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job"
}

# WL-to-QB as used (issue 48): with the high-end wiring at -40 C (x0.76) and the cells' return through the strap, the
# nominal read at ss_cold after extraction takes 2018 ps at the farthest column; over mismatch (three draws of
# sixteen columns) the mean + 3 sigma and the worst column are over 2 ns at ss and ss_cold after extraction. The
# schematic passes everywhere (ss: 1496 ps mean + 3 sigma). The amplifier's speed is issue 49's redesign.
notmet wl_to_qb ss_cold post {
    measured 2018.21 limit "<= 2000 ps"
    reason "extracted, the slowest column (0, the far end of the word line from the driver) at -40 C; ss after extraction 1885.5 ps"
    issue "#49 The amplifier, version 2 (schematic): the threshold inside the window at every corner, the read fast enough over mismatch, and the reset power with room, as the column uses it"
}
notmet wl_to_qb_mc ss post {
    measured 2029.37 limit "<= 2000 ps"
    reason "48 columns over mismatch: mean 1875.5 ps, sigma 51.3 ps"
    issue "#49 The amplifier, version 2 (schematic): the threshold inside the window at every corner, the read fast enough over mismatch, and the reset power with room, as the column uses it"
}
notmet wl_to_qb_mc ss_cold post {
    measured 2210.31 limit "<= 2000 ps"
    reason "48 columns over mismatch: mean 2013.9 ps, sigma 65.4 ps"
    issue "#49 The amplifier, version 2 (schematic): the threshold inside the window at every corner, the read fast enough over mismatch, and the reset power with room, as the column uses it"
}
notmet wl_to_qb_mc_worst ss post {
    measured 2065.69 limit "<= 2000 ps"
    reason "the worst of 48 columns over mismatch (mean 1875.5 ps)"
    issue "#49 The amplifier, version 2 (schematic): the threshold inside the window at every corner, the read fast enough over mismatch, and the reset power with room, as the column uses it"
}
notmet wl_to_qb_mc_worst ss_cold post {
    measured 2260.51 limit "<= 2000 ps"
    reason "the worst of 48 columns over mismatch (mean 2013.9 ps)"
    issue "#49 The amplifier, version 2 (schematic): the threshold inside the window at every corner, the read fast enough over mismatch, and the reset power with room, as the column uses it"
}

# The supply bounce at the fast corners (issue 48): the project's 20 mV budget, not a row of the specification. With
# the decoupling a chip sets beside a macro of this size (3.2 pF in series with 4.5 ohm, a ring of the kit's decap
# cells; 20 pF before) the package's 1 nH rings against it when sixteen amplifiers leave reset together (their reset
# current, largest at ff and ff_hot, stops at once): about sqrt(L/C) = 18 ohm per rail times the step. The droop and
# the overshoot both pass the budget at tt, ss and ss_cold; the threshold and no-flip rows hold under both signs at
# tt/ss/ff. Decoupling inside the macro (a power mesh with its own capacitance) is issue 26's.
notmet bounce ff pre {
    measured 27.7539 limit "<= 20 mV"
    reason "the worst droop, column 0 in the read of a 0; package 1 nH against 3.2 pF of decoupling"
    issue "#26 A routable macro: pins on tracks, a power mesh, and an OpenROAD route in make test"
}
notmet bounce ff post {
    measured 25.5708 limit "<= 20 mV"
    reason "the worst droop, column 0 in the read of a 0, extracted cells"
    issue "#26 A routable macro: pins on tracks, a power mesh, and an OpenROAD route in make test"
}
notmet bounce fs pre {
    measured 22.0882 limit "<= 20 mV"
    reason "the worst droop at the fast-nmos skew corner, schematic (16.8 mV after extraction)"
    issue "#26 A routable macro: pins on tracks, a power mesh, and an OpenROAD route in make test"
}
notmet bounce ff_hot pre {
    measured 34.6172 limit "<= 20 mV"
    reason "the worst droop at ff, 1.32 V, 125 C (the largest reset current), schematic"
    issue "#26 A routable macro: pins on tracks, a power mesh, and an OpenROAD route in make test"
}
notmet bounce ff_hot post {
    measured 27.1354 limit "<= 20 mV"
    reason "the worst droop at ff, 1.32 V, 125 C, extracted cells"
    issue "#26 A routable macro: pins on tracks, a power mesh, and an OpenROAD route in make test"
}
notmet bounce_over ff pre {
    measured 23.0129 limit "<= 20 mV"
    reason "the largest overshoot, column 1 in the read of a 1, schematic (14.6 mV after extraction)"
    issue "#26 A routable macro: pins on tracks, a power mesh, and an OpenROAD route in make test"
}
notmet bounce_over ff_hot pre {
    measured 23.7993 limit "<= 20 mV"
    reason "the largest overshoot at ff, 1.32 V, 125 C, schematic (17.4 mV after extraction)"
    issue "#26 A routable macro: pins on tracks, a power mesh, and an OpenROAD route in make test"
}

item trim {
    what "brief, next release: parallel trim current sources that shift the reset X/Y voltages, measured per code"
    best "not built (the hand analysis predicts under 1 mV per code from X/Y shifts alone: analysis/hand_report.md)"
    reason "no trim devices, ports or benches exist"
    issue "#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job"
    check {tclsh flow/items.tcl trim}
}
item injector {
    what "brief, next release: a capacitive bitline noise injector (a MiM onto BL), drawn and signed off, with its rejection per corner"
    best "not built"
    reason "no injector cell, layout or rejection bench exists"
    issue "#30 The capacitive bitline noise injector and the rejection it buys per trim code"
    check {tclsh flow/items.tcl injector}
}
item curve {
    what "brief, next release: the sensitivity-versus-rejection curve (WL-to-QB against the largest rejected injection, one point per trim code, tt/ss/ff)"
    best "not built (needs the trim and the injector)"
    reason "no make curve, no reports/curve.txt"
    issue "#31 The sensitivity-versus-rejection curve, and the NSR-SA against the latch on it"
    check {tclsh flow/items.tcl curve}
}
item array8t {
    what "brief, next release: the 8T read-port column as a 16x16 array with the same NSR-SA, signed off, with its checkerboard pattern at tt/ss/ff"
    best "the 8T cell and one read-port column are built and signed off (rows 8t_*); no array"
    reason "no cells/array8t, no array pattern"
    issue "#32 The 16x16 8T array with its pattern, and the 6T-against-8T table"
    check {tclsh flow/items.tcl array8t}
}
item mim_centroid {
    what "brief item 4: C1/C2 as cap_cmim, each drawn common-centroid with dummies (CK on C1's centroid, dummies on every side of the C1/CK array and of C2)"
    best "CK off C1's centroid by 1.63 um in x, two dummies both in the top row, C2 one MiM without dummies"
    reason "the MiM array is at the 150 um2 limit; the centroid and the ring of dummies need a redrawn amplifier"
    issue "#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn"
    check {tclsh flow/items.tcl mim_centroid}
}
item tile_density {
    what "the finished tile: the array filled (and sealed) clean on the full deck including its global density minima"
    best "every geometric rule clean on the kit-filled copy; six global density minima fail (Activ, GatPoly, Metal1-4)"
    reason "the kit filler fills only inside an EdgeSeal and no cell carries fill; no make tile"
    issue "#27 The finished tile: sealed, filled, and clean on the full deck including density"
    check {tclsh flow/items.tcl tile_density}
}
item fault_density {
    what "issue 39 planted fault: a filled copy of the tile with one layer just under its density minimum (every other density and geometric rule met), failed by the tile's DRC verdict (density is inside it)"
    best "density is inside the tile's DRC verdict (a drc.txt with drc_density 1 fails the judge: tests/judges.tcl; the real tile fails its verdict on its six density minima, a listed miss of tile_density); no copy with one layer alone under its minimum"
    reason "the kit-filled tile is under six density minima (Activ, GatPoly, Metal1-4: item tile_density); a copy where only one layer is under needs the finished tile first"
    issue "#27 The finished tile: sealed, filled, and clean on the full deck including density"
    check {tclsh flow/items.tcl fault_density}
}
item routable {
    what "a routable macro: signal pins on the router's layers and on tracks, and an OpenROAD route of a top holding array16 with 0 overflow and 0 violations"
    best "18 of 93 signal pins on Metal1 (WL0-15, PCB, WE); the BL/BLB pins block global routing; no route in the flow"
    reason "the tile was drawn for a transistor-level bench, not for a router"
    issue "#26 A routable macro: pins on tracks, a power mesh, and an OpenROAD route in make test"
    check {tclsh flow/items.tcl routable}
}
item fault_c1_sigma {
    what "brief planted fault: C1 opened in the layout pushes the threshold sigma over its limit (held by spec/check.tcl's sigma row)"
    best "the fault opens all of C1: the amplifier never flips, held against a typed 60..120 mV, no sigma"
    reason "a wholly open C1 kills the amplifier; the brief's fault is part of C1 lost, measured by the MC sigma row"
    issue "#34 The brief's planted faults exactly as the brief words them, and a summary that is the same on every run"
    check {tclsh flow/items.tcl fault_c1_sigma}
}
item xcheck_use {
    what "issue 21's and 48's figures measured twice: the supply droop and overshoot, WL-to-QB as used and over mismatch, the threshold and no-flip margin under either sign of the bounce, QB held until the next reset as the neighbour reads and the reset power's MC mean + 3 sigma, each by the second bench family (flow/xcheck.tcl) in the pair tables; and the Liberty's QB hold check (RST setup_rising to WL<i> of -e_tqv) simulated by the second simulation's checks deck as its other checks are (tests/xcheck_liberty.tcl)"
    best "measured once, by benches/column_bounce.cir (nominal and -mismatch 1), column_threshold (bnc=1), column_qbvalid.cir, nsrsa_power.cir and decap_ring.cir; no second deck"
    reason "issues 21 and 48 built the benches; the second measurement of every figure is the work of issue 41"
    issue "#41 Every reduction tested both ways, every figure measured twice, every row at every corner the specification names, and every miss kept on the list"
    check {tclsh flow/items.tcl xcheck_use}
}
item xcheck_8t_mc {
    what "issue 47's 8T rows at ss and ff measured twice: the 8T threshold sigma and undefined-sample rows (held at tt, ss and ff since issue 47) by the second simulation's 8T Monte Carlo (benches/xcheck_mc_col8t.cir) at ss and ff, paired in tests/xcheck_mc.tcl"
    best "measured once at ss and ff (column8t_threshold_mc, 40 samples, seed 1); the second simulation's 8T Monte Carlo runs at tt only"
    reason "issue 47 extended the rows to ss and ff; at ss after extraction the project's sigma (17.27 mV) holds a sample whose write fails (#25), which the second bench counts apart (n_wfail): the pair needs a rule for that sample first"
    issue "#41 Every reduction tested both ways, every figure measured twice, every row at every corner the specification names, and every miss kept on the list"
    check {tclsh flow/items.tcl xcheck_8t_mc}
}

# ---- the amplifier, version 2 (issue 49): cells/nsrsa2 among the extracted cells, its wiring estimated
# (build/results_v2, reports/spec_nsrsa2.txt, make v2): the spec rows it does not meet, and the issue's targets
notmet bounce tt v2 {
    measured 43.2495 limit "<= 20 mV"
    reason "the worst droop at the sixteen amplifiers released together (column 0; today's extracted nsrsa: ff 25.6 mV, listed under #26): not traced yet; nsrsa2's output NOR is five to ten times wider than nsrsa's (M5/M6 1.5 um, M8 3.0 um) and a path VDD-M5-M6-M8-VSS is open from D1 falling until Y leaves its reset level; the threshold rows under the same droop pass"
    issue "#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn"
}
notmet bounce ss v2 {
    measured 23.6761 limit "<= 20 mV"
    reason "the worst droop at the sixteen amplifiers released together (column 0; today's extracted nsrsa: ff 25.6 mV, listed under #26): not traced yet; nsrsa2's output NOR is five to ten times wider than nsrsa's (M5/M6 1.5 um, M8 3.0 um) and a path VDD-M5-M6-M8-VSS is open from D1 falling until Y leaves its reset level; the threshold rows under the same droop pass"
    issue "#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn"
}
notmet bounce ff v2 {
    measured 56.3166 limit "<= 20 mV"
    reason "the worst droop at the sixteen amplifiers released together (column 0; today's extracted nsrsa: ff 25.6 mV, listed under #26): not traced yet; nsrsa2's output NOR is five to ten times wider than nsrsa's (M5/M6 1.5 um, M8 3.0 um) and a path VDD-M5-M6-M8-VSS is open from D1 falling until Y leaves its reset level; the threshold rows under the same droop pass"
    issue "#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn"
}
notmet bounce_over tt v2 {
    measured 23.142 limit "<= 20 mV"
    reason "the largest overshoot at the sixteen amplifiers released together: not traced yet, as the droop rows of this stage (the same release, the wider output NOR); the threshold rows under the same overshoot pass"
    issue "#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn"
}
notmet bounce_over ff v2 {
    measured 39.032 limit "<= 20 mV"
    reason "the largest overshoot at the sixteen amplifiers released together: not traced yet, as the droop rows of this stage (the same release, the wider output NOR); the threshold rows under the same overshoot pass"
    issue "#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn"
}
notmet 8t_threshold_sigma ss v2 {
    measured 16.758 limit "<= 15 mV"
    reason "sample 1 of 40 (seed 1) flips at 0.22 mV, as today's sample 23 does, whose write of the opposite data fails under mismatch (the draws differ: nsrsa2 has more devices); not traced for this sample"
    issue "#25 Bitcell margins under mismatch at every corner, and the write that fails under mismatch at ss"
}
notmet bounce fs v2 {
    measured 41.9058 limit "<= 20 mV"
    reason "the worst droop at the sixteen amplifiers released together (column 0; today's extracted nsrsa: ff 25.6 mV, listed under #26): not traced yet; nsrsa2's output NOR is five to ten times wider than nsrsa's (M5/M6 1.5 um, M8 3.0 um) and a path VDD-M5-M6-M8-VSS is open from D1 falling until Y leaves its reset level; the threshold rows under the same droop pass"
    issue "#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn"
}
notmet bounce sf v2 {
    measured 41.9808 limit "<= 20 mV"
    reason "the worst droop at the sixteen amplifiers released together (column 0; today's extracted nsrsa: ff 25.6 mV, listed under #26): not traced yet; nsrsa2's output NOR is five to ten times wider than nsrsa's (M5/M6 1.5 um, M8 3.0 um) and a path VDD-M5-M6-M8-VSS is open from D1 falling until Y leaves its reset level; the threshold rows under the same droop pass"
    issue "#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn"
}
notmet bounce ff_hot v2 {
    measured 73.9141 limit "<= 20 mV"
    reason "the worst droop at the sixteen amplifiers released together (column 0; today's extracted nsrsa: ff 25.6 mV, listed under #26): not traced yet; nsrsa2's output NOR is five to ten times wider than nsrsa's (M5/M6 1.5 um, M8 3.0 um) and a path VDD-M5-M6-M8-VSS is open from D1 falling until Y leaves its reset level; the threshold rows under the same droop pass"
    issue "#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn"
}
notmet bounce_over fs v2 {
    measured 21.6067 limit "<= 20 mV"
    reason "the largest overshoot at the sixteen amplifiers released together: not traced yet, as the droop rows of this stage (the same release, the wider output NOR); the threshold rows under the same overshoot pass"
    issue "#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn"
}
notmet bounce_over sf v2 {
    measured 23.2142 limit "<= 20 mV"
    reason "the largest overshoot at the sixteen amplifiers released together: not traced yet, as the droop rows of this stage (the same release, the wider output NOR); the threshold rows under the same overshoot pass"
    issue "#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn"
}
notmet bounce_over ff_hot v2 {
    measured 33.4906 limit "<= 20 mV"
    reason "the largest overshoot at the sixteen amplifiers released together: not traced yet, as the droop rows of this stage (the same release, the wider output NOR); the threshold rows under the same overshoot pass"
    issue "#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn"
}
notmet 8t_threshold_sigma ss_cold v2 {
    measured 19.819 limit "<= 15 mV"
    reason "sample 1 of 40 (seed 1) flips at 0.22 mV, as today's sample 23 does, whose write of the opposite data fails under mismatch (the draws differ: nsrsa2 has more devices); not traced for this sample"
    issue "#25 Bitcell margins under mismatch at every corner, and the write that fails under mismatch at ss"
}

item v2_thr8 {
    what "issue 49 target: every 8T threshold row of the version-2 amplifier inside 60..120 mV with 10 mV on both sides (70..110) at the seven corners"
    best "ss_cold read after a write 117.1 mV, after a read 113.9 mV (reports/spec_nsrsa2.txt); the 6T rows are inside (ss_cold 109.9)"
    reason "the 8T column reads 4 to 11 mV above the 6T column at ss_cold (113.9 / 117.1 against 109.9 / 106.0 mV, read / write); three attempts recorded in analysis/nsrsa2_candidates.md (c19, t3, n2: C1 of 19 and 20 units) and the tailed (bias) variants of the hand report; a smaller step lowers ff below 70 mV first"
    issue "#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job"
    check {tclsh flow/items.tcl v2_thr8}
}
item v2_spread {
    what "issue 49 target: the version-2 amplifier's 6T threshold spread over the seven corners at most half of today's (46.0 mV)"
    best "31.6 mV, ss_cold 109.9 to ff 78.4 (reports/spec_nsrsa2.txt)"
    reason "the self-biased inverters set speed by corner (nominal reset power ss_cold 2.3 uW, ff_hot 31.5 uW); the no-bias candidates spread 28.4 mV (c19, its step 14 ps before the precharge turns off at ss) to 105.6 mV (analysis/nsrsa2_candidates.md); the tailed variants spread about 7 mV on six corners but failed at ff_hot (hand report); attempts: output stage, inverter lengths, C1, step timing, clamp"
    issue "#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job"
    check {tclsh flow/items.tcl v2_spread}
}
item v2_fault_bias_open {
    what "issue 49 planted fault: a bias line of the version-2 amplifier opened in a copy, caught"
    best "nsrsa2 has no bias (no bias input, no generator): there is no bias line to open; the other two planted faults on nsrsa2 are built (faults/nsrsa2_swap_reset_polarity.tcl, faults/nsrsa2_inv1_weak.tcl)"
    reason "every tailed variant failed at ff_hot (hand report), so the design uses no bias"
    issue "#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn"
    check {tclsh flow/items.tcl v2_fault_bias_open}
}
