# OBRA — NSR-SA SRAM read column in IHP SG13G2 (1.2 V)

A port of the offset-compensated, non-strobed regenerative sense amplifier (NSR-SA,
Verma & Chandrakasan, ISSCC 2008) from 45 nm to IHP SG13G2, for a single-ended SRAM
read path, with its own 6T bitcell, precharge, write driver and a conventional latch SA.

## Two commands (fresh machine of the `chip` kind: ngspice 45, Magic 8.3, netgen, KLayout 0.30, tclsh 8.6, `PDK_ROOT` with ihp-sg13g2)

    make          # main job: tools check, hand analysis, benches at tt/ss/ff and the extra corners, MC,
                  # array pattern, layouts (DRC, LVS, PEX), post-layout benches, planted faults, the
                  # committed reports (spec pre/post and extra corners, threshold, access time, latch
                  # comparison, sign-off), the views (LEF, Liberty, symbols, datasheet), then
                  # reports/summary.txt; a step that fails stops it with its message (exit non-zero)
    make test     # CI short form: benches at tt/ss/ff (and the extra corners) before and after extraction
                  # (the 40-sample MC of the spec rows and the schematic corner-word pattern held, each of
                  # them also simulated in a short form: below), DRC/LVS/PEX of every
                  # cell and the tile, the checker's own tests and every planted fault, then every other
                  # step of the main job in a short form (make test-main-short); prints each test
                  # as "pass"/"FAIL" ("miss" for a test that fails on exactly what an item of
                  # spec/notmet.tcl lists: counted in neither total), the time of each step, and ends
                  # with "N passed, M failed"; nothing in it is skipped and it takes no switch
                  # (the access-time MC runs 4 samples a corner there, 40 in `make`; the extracted-tile
                  # pattern at tt/ff and the latch comparison at corners other than ss run in `make`, the one
                  # at ss in both; the
                  # extra-corner MC rows and the 8T rows at the extra corners are held from
                  # reports/xcorners/, which `make xcorners` commits, and the 40-sample MC at tt/ss/ff, the
                  # schematic array pattern and the longest second simulations from reports/held/, which
                  # `make held` commits, each ALSO simulated there in a short form (make held-short: 8 or 4 MC
                  # samples of the same seed, the one-word pattern, the Liberty benches' short stimulus) and
                  # held against the committed result; make test refuses either once a netlist or script
                  # they were made from changed)

`make` (it runs `nproc` jobs at once; `make -jN` sets another count) on a clean clone of main at b4b0624, six cores
(`taskset -c 2-7`; `make test` ran on the other two for the first 39 min), `HOME` empty, `PYTHON_EXE` set: exit 0 in
56 min 50 s wall, and `git status --porcelain` empty afterwards (reports/held/ written again byte for byte). At 83b4193,
on eight cores alone: exit 0 in 25 min 23 s.

`make test` on a clean clone of main at ee5830f (issue 48: the WL-to-QB Monte Carlo's short forms, the overshoot replays, the
QB hold under the no-flip disturbances), cloned to /ci/obra (a path that sorts before `$PDK_ROOT`), `taskset -c 0,1 bash
.ci/run`, `HOME` empty, `PYTHON_EXE` unset, the other six cores idle: 38 min 34 s wall, 550 passed, 0 failed, 1 listed
miss (`tile_density`); its time table 3038 job-seconds. The run before it, at b54ee8b, took 45 min 52 s (3653
job-seconds): the replayed supply is since thinned at 0.5 mV instead of 0.1 mV and the bounce bench's transient
ends 2.5 ns after the driver's input instead of 4.2 ns.

`make test` on a clean clone of main at 2e32e8e (issue 47: every held result also simulated in a short form, the
extracted tile's corner-word pattern at ss simulated), `taskset -c 0,1 bash .ci/run`, `HOME` empty, `PYTHON_EXE` unset,
the other six cores idle: 32 min 15 s wall, 467 passed, 0 failed, 1 listed miss (`tile_density`); at d3781ea the same:
33 min 46 s, 466 passed. By the time table of the d3781ea run (job-seconds): the short forms of the held results 705
(Monte Carlo of 8 samples 430, of 4 samples 49, the schematic pattern's one-word form 226; the second simulation's
short forms are not timed there), the extracted tile's pattern at ss 175; held, not run: 28 bench results (and the
second simulation's 10, which the table does not count). At f2a8153 with a second `make test` on the other six cores
for its first 23 min: 42 min 23 s, 466 passed, 0 failed.
`make test` on a clean clone of main at 3f80888 (issue 39: the sign-off faults, twins and tool-failure tests added),
`taskset -c 2,3 bash .ci/run`, `HOME` empty, `PYTHON_EXE` unset: 27 min 7 s wall, 373 passed, 0 failed, 1 listed
miss (`tile_density`); at b72ab95 on cores 0,1 at the same time: 25 min 8 s, 373 passed, 0 failed.
`make test` on a clean clone of main at b4b0624, pinned to two cores with an empty `HOME` and `PYTHON_EXE` unset
(`taskset -c 0,1 bash .ci/run`, which sets both), while `make` ran on the other six: 39 min 18 s wall (364 passed,
0 failed; the benches of its build step 48 job-minutes by the table at its end, which gives the time of each step).
At 75b5d5f, before the longest runs were held (below), the same run took 91 min 49 s on this machine (361 passed).

`make help` lists every target (`hand`, `sim`, `mc`, `mc500`, `pattern`, `pattern-full`, `drc`, `lvs`, `pex`,
`post`, `xcorners`, `held`, `plots`, `faults`, `threshold-reports`, `latch-compare`, `views`, `summary`, `check`, `test`,
`build-step`, `main-short`, `reports`, `release`, `clean`). Everything is built under `build/` (git-ignored).
`make -j` is safe: one make builds everything (the rules of the schematic and the extracted stage are written
out for both result folders, so no sub-make builds a result), and every step names the files it reads as
prerequisites. `make` rewrites the committed reports and views from its results and leaves the checkout as
committed (`git status --porcelain` empty on a clean clone at a commit whose reports `make` wrote: no date or run
time in them).
`make test` only judges: it writes under `build/` only, holds the committed reports (`analysis/hand_report.md`,
`reports/{drc,lvs,areas,bitcell8t,threshold,threshold_post,spec_pre_post,spec_xcorners,summary}.txt`, the ss rows of
`reports/latch_vs_nsrsa.txt`, `views/`) against the copies it writes to `build/tests/` (a difference fails, naming
the step that rewrites them; `make` runs each), and its last test fails unless `git status --porcelain` is empty.
Every prerequisite of `all` is either a target of make test's build step (`TEST_TARGETS`) or has a short form
`short-<step>` that `make test-main-short` runs with `-j` after the build step (`make print-MAIN_ONLY` lists those
steps); `tests/mainjob_check.tcl` reads the prerequisites from make's own database and fails on a step with
neither, and the planted fault `faults/plots_typed_path.tcl` (a copy of `flow/plots.tcl` reading a typed run-folder
path) must fail. A reader of a run's own files finds its run folder through the result (`# rundir` line,
`obra::result_rundir`), never by a typed path.
The EDA tools come with the machine kind in the versions the specification names (ngspice 45, Magic 8.3.629,
netgen 1.5, KLayout 0.30.8, and Yosys, OpenSTA, Icarus, Verilator, xschem for the views). `.ci/run`
installs by name the Debian packages a fresh machine may lack (`tcl`, `make`, `git`, `coreutils`,
`imagemagick` for the plots), sets `PYTHON_EXE` when unset (the first python on PATH that imports
`klayout.db`, for the kit's KLayout decks), runs `make check-tools` (every program and module the tests
call, one line naming what is missing) and runs `make test` with `HOME` an empty temporary folder.

## What is where
| path | what |
|---|---|
| `cells/nsrsa/nsrsa.spice` | the NSR-SA, subckt `nsrsa BL RST RSTB QB VDD VSS` (single source) |
| `cells/nsrsa2/nsrsa2.spice`, `flow/wire_est.tcl`, `flow/v2_report.tcl`, `analysis/nsrsa2_candidates.{tcl,md}`, `benches/nsrsa_nodes.cir` | the amplifier's version 2 (issue 49), a schematic beside `nsrsa` (ports below); its wiring estimated from `nsrsa`'s extraction; `make v2` → `build/results_v2`, `reports/spec_nsrsa2.txt` (every row at the seven corners, the issue's targets); every candidate tried, re-run (`tclsh analysis/nsrsa2_candidates.tcl`); the node-by-node budget in the hand report |
| `cells/{bitcell,precharge,wdrv,latchsa}/` | the other leaf cells (ports as in DEVELOPERS.md) |
| `cells/sastrobe/sastrobe.spice` | the latch SA's strobe timing, subckt `sastrobe WL SAE VDD VSS`: WL in (the selected word line; input inverter 0.30/0.60 µm), SAE out (rises and falls a six-inversion delay after WL: three delay inverters W 0.30 / L 0.40 µm, driver 2/4 µm for the word's 8 latches), VDD/VSS supplies; sized for the weakest cell at ss/ss_cold against the extracted latch's 3σ offset with a 15 % timing margin (`make latch-compare` → `reports/latch_vs_nsrsa.txt`, `cells/sastrobe/README.md`); no layout (schematic in the extracted runs) |
| `cells/bitcell8t/` | 8T cell, subckt `bitcell8t BL BLB WL RBL RWL VDD VSS`: the 6T core of `cells/bitcell` (same devices) plus a decoupled read stack RBL – MR1 (gate RWL) – RN – MR2 (gate QB) – VSS, 0.40/0.13 each (gate QB: RBL discharges when the cell stores 0 on the BL side, as BL in the 6T read; 80 µA at tt, 96 % of the 6T read current); layout 2.76 × 3.77 µm (the 6T column pitch, read row below the core, RBL on metal3); `make 8t` → `reports/bitcell8t.txt` (read current, 127-cell RBL leakage, read disturb, area beside the 6T) |
| `cells/rblpre/`, `benches/column8t_threshold.cir` | the 8T read-port column: `rblpre RBL PCB VDD` (one pMOS 0.90/0.13 µm pulling RBL to VDD while PCB is low; layout at the 2.76 µm pitch) and the same `nsrsa` on RBL, read as `column_threshold` reads BL (RBL floating on the extracted RBL load of 126 8T cells, `bitcell8t_rblcap`, a real write of the opposite data through `wdrv` first); spec rows `8t_*` (threshold, σ over 40 MC at tt/ss/ff, no-flip margin, RWL-to-QB), `make 8t-col` → `reports/column8t.txt` (extra corners, MC at tt/ss/ff/fs/sf) |
| `analysis/hand.tcl`, `analysis/hand_report.md` | hand analysis from ngspice operating points; the report is what `make hand` prints |
| `spec/table.tcl`, `spec/check.tcl` | the brief's table as Tcl data; the checker (`row | brief | limit | tt | ss | ff | margin | PASS/FAIL`) |
| `spec/notmet.tcl` | the one list of figures not yet met (printed by every spec check; `make release` refuses while it holds a row) |
| `benches/*.cir` | ngspice decks; each includes `setup.inc` written by `flow/ngspice.tcl` (corner, temperature, VDD, netlists) and prints `RESULT name value` |
| `flow/` | `bench.tcl` (run one bench at one corner → `build/results/<bench>_<corner>.txt`), `ngspice.tcl`, `check_tools.tcl`, reports |
| `faults/` | planted faults; each makes a faulty copy in `build/faults/` and exits 0 only if its check fails; a just-inside twin (`*_inside.tcl`, `*_at_limit.tcl`) exits 0 only if its check passes |
| `tests/run.tcl`, `tests/cases/` | the assertions of `make test`; inputs the project wrote |
| `benches/xcheck_*.cir`, `flow/xcheck.tcl`, `tests/xcheck_*.tcl` | the second, independent simulation (issue 20): its own decks and runner (corners from the corner rows of `spec/table.tcl`, no code shared with `flow/bench.tcl`; prints `XC name value`), `make xcheck` → `build/xcheck/`; `tests/xcheck_figures.tcl` (spec figures), `tests/xcheck_mc.tcl` (MC and 8T rows), `tests/xcheck_liberty.tcl` (every Liberty entry type) print the pair table (entry, corner, project value, second simulation, ratio, PASS/FAIL; `tests/xcheck_pairs.tcl` holds the tolerances) |
| `flow/tile_blcap.tcl`, `flow/tile_pins.tcl` | from the extracted tile: the bitline wiring per cell (a 3 × 16 bitcell block extracted beside it) and the periphery routing once per column; the wiring capacitance on every array16 port (added to the leaf pins' in the Liberty) |
| `benches/column_bounce.cir`, `benches/column_qbvalid.cir`, `flow/rails.tcl`, `flow/rails.py`, `flow/bounce_replay.tcl`, `tests/use.tcl` | the read as the column is used (issue 21): the tile's supply bounce with sixteen columns reading, WL-to-QB at the farthest cell with a driven word line and a loaded QB, the threshold and no-flip rows under the bounce, QB held until the next reset; section below |
| `flow/held_short.tcl`, `flow/held_lib.tcl`, `tests/held_short.tcl`, `tests/held_short_tests.tcl` | CI simulates what it judges (issue 47): each held result against its short form run in `make test` (samples, words, figures); every held result has one; the short MC rows against the specification |
| `flow/pattern_words.tcl`, `flow/pattern_lib.tcl` | the array pattern's verdict per word; two pattern results compared word by word |
| `tests/infra.tcl` | the tests of the machinery: ignored kinds, no time limit, deck budgets and their edges, an over-budget MC sample, run folders side by side and a live folder's second writer, one KLayout thread, the tools check and CI, stale results, bad kit and netlist input |
| `flow/netlist_lib.tcl` | the parse of a netlist under test before ngspice runs it (X lines against the subcircuits of the netlists and the kit's model libraries) |
| `cells/<cell>/<cell>_layout.tcl` | Magic Tcl layout of each leaf cell → `build/<cell>/<cell>.{mag,gds}` (`flow/layout.tcl gds|drc|lvs|pex|area CELL`); every cell of a GDS carries its abutment box (Magic FIXED_BBOX, the tiling pitch and the LEF SIZE) on prBoundary 189/0 (`flow/boundary.py`), and `flow/boundary_check.tcl` holds that box against the FIXED_BBOX, the LEF SIZE and the tile's placements (`make test`); `area` reports the box and the drawn extent over every layer |
| `cells/array16/` | `gen_array16.tcl` writes `array16.spice`: 16×16 bitcells, per column precharge, wdrv, nsrsa; latchsa per column pair |
| `cells/array16/array16_layout.tcl` | the array tile (55.0 × 109.96 µm), leaf cells placed by pitch; even-column NSR-SAs below the bitlines, odd-column ones (flipped) above; `make array-layout` (DRC with density on a kit-filled copy, LVS, C-only extraction), render `build/plots/array16.png` |

### `array16` ports (in order)
`WL0..WL15 D0..D15 QB0..QB15 Q0..Q7 BL0..BL15 BLB0..BLB15 PCB WE RST RSTB SAE VDD VSS` —
word lines, write data per column, NSR-SA outputs per column (1 = the cell read stores 0 on BL),
latch-SA outputs per column pair (senses the even column), bitlines (for the bench's lumped load of
the other 112 cells of a 128-cell bitline), precharge (low = on), write enable (whole word),
NSR-SA reset pair, latch strobe, supplies.

### `nsrsa2` ports (in order)
`BL RST RSTB QB VDD VSS` (`cells/nsrsa2/nsrsa2.spice`, the amplifier's version 2, issue 49; the ports of `nsrsa`,
in the same order) — bitline (C1 couples it to the first inverter), reset pair (RST high, RSTB low while the
precharge holds BL; RSTB rising also launches the internal offset step through MD1–MD4 and CK), output (1 = the
cell read stores 0 on BL; held low through reset until the step lands), supplies. No bias input: the inverters
bias themselves at their trip points as in `nsrsa`, because the tailed variants (tails on the inverters fed from ideal current sources standing in for a
shared bias) failed at ff_hot (details in `analysis/hand_report.md`). No layout yet (issue 22 draws it): it is in
no tile, LEF or Liberty, the column's signed-off amplifier is still `nsrsa`, and its only view is the symbol
`views/sym/nsrsa2.sym`; its rows at seven corners, its wiring estimated from `nsrsa`'s extraction: `make v2` →
`reports/spec_nsrsa2.txt`.

Run one bench by hand: `tclsh flow/bench.tcl nsrsa_threshold ss` (corners `tt`, `ss` = 1.08 V/125 °C,
`ff` = 1.32 V/−40 °C, `tt_lv`/`tt_hv` = tt at 1.08/1.32 V, `fs`/`sf` = the skew corners at 1.20 V/27 °C, `ss_cold` = ss/1.08 V/−40 °C, `ff_hot` = ff/1.32 V/125 °C; `-mismatch 1 -param nmc=40 -param seed=1`
for Monte Carlo).

## Sign-off and its judges (issue 39)
Every cell with a layout script (`nsrsa`, `bitcell`, `bitcell8t`, `rblpre`, `precharge`, `wdrv`, `latchsa`) and the tile
`array16` is checked by `flow/layout.tcl` (`make drc lvs pex`), and `make test` judges the reports it writes:
- **DRC** (`build/CELL/drc.txt`): the kit's KLayout deck (main + maximal; `--no_density` on the cells, WITH the density
  rules on the kit-filled tile) and Magic `drc(full)`. The verdict (`obra::drc_verdict`) fails on any geometric error
  of either tool and, for the tile, on any density rule: density is inside the tile's verdict. The kit-filled tile is
  under six density minima, which is the not-met item `tile_density`: `make test` prints its DRC test as that listed
  miss, `flow/layout_report.tcl` prints the item's name beside the row.
- **LVS** (`build/CELL/lvs.txt`): netgen on Magic's extraction with the kit's setup, KLayout's deep LVS against a CDL
  copy of the schematic, and the **port order**: the schematic's `.subckt` line, the extracted layout's `.subckt` line
  (Magic orders ports by their index in the layout) and the PIN order of `views/lef/CELL.lef` must be the same list,
  else the step prints one line naming the two ports and `lvs_ports mismatch` fails the verdict (netgen and KLayout pair
  pins by name and match a swapped port list). The verdict (`obra::lvs_verdict`) needs netgen match, KLayout match,
  0 property errors and the port order. Tolerances as the kit sets them: netgen 1 % on W and L of `sg13_lv_nmos/pmos`
  (`$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl`, `tolerance {w 0.01} {l 0.01}`; netgen takes the
  difference relative to the mean of the two values); the KLayout deck gives the MOS classes no `equal_parameters`
  (tolerances only for inductors and diodes, `rule_decks/custom_devices.lvs`), so W and L compare exactly.
- **A check that cannot run fails.** Each DRC, LVS and extraction step removes its old report before it starts; a
  missing, crashing or silent netgen, KLayout or Magic, a KLayout LVS run that exits non-zero, a Tcl error, or a tool
  output its parser cannot read in full (an lyrdb item without a readable category or with a non-integer
  multiplicity, a truncated or empty lyrdb, a netgen output without its `Final result` verdict or with an unknown one,
  a KLayout log that never reached its end line, a Magic count line that does not parse or does not add up) stops the
  step with one line (exit 2) and no report; the Makefile's rule fails then (`|| { test $? -eq 1 && test -f $@; }`:
  exit 1 is a finding, written to the report and judged). The judges read reports strictly: an unparsed line, a count
  that is not a non-negative integer or a DRC total that is not the sum of its parts fails.
- **Guard rings** (`flow/guardring.tcl`, every cell and the tile in `make test`): every MOS region of the NSR-SA lies
  inside its closed p+ ring on VSS, and in the tile every region of the 16 amplifiers inside theirs. The other cells
  carry no ring by design (tap spots and strips, held by the kit deck's latch-up rules LU.a/LU.b in their DRC); the
  check runs on them too and prints what it finds.

Each gate is shown to fail, just past its limit, one item at a time (`faults/`, run by `make faults` and by `make
test`; each file says in its first lines that it is a deliberate test bug or a just-inside test copy):
- port order: `faults/<cell>_port_swap.tcl` for all eight laid-out cells (nsrsa RST/RSTB, bitcell BL/BLB, bitcell8t
  RBL/RWL, rblpre RBL/PCB, precharge BL/BLB, wdrv D/WE, latchsa BL/BLB, array16 WL0/WL1) swap two ports on the
  `.subckt` line of a schematic copy: netgen and KLayout match, the port-order check alone fails the LVS;
- W and L at the tolerance: `nsrsa_lvs_tol.tcl` (M8 drawn 10 nm wider, W 0.71 µm, 1.42 %) and `nsrsa_lvs_tol_l.tcl`
  (MD1 drawn 15 nm longer, L 1.015 µm, 1.49 %) are each caught by netgen (a property error) and by KLayout, both
  asserted; their twins `nsrsa_lvs_tol_w_inside.tcl` (+5 nm, 0.71 %) and `nsrsa_lvs_tol_l_inside.tcl` (+10 nm,
  0.995 %) pass netgen, and KLayout, comparing exactly, mismatches on them (stated; the LVS verdict fails on that
  KLayout-only mismatch). W and L are planted on two devices: on the 5 nm grid a step stays inside 1 % only on a size
  of 0.4975 µm or more, and no NSR-SA device has both W and L that large;
- a netgen-only mismatch: `nsrsa_lvs_netgen_only.tcl` leaves one dummy MiM out of the schematic copy (netgen: an area
  property error of the merged parallel MiMs; KLayout matches, the deck purges shorted devices);
- DRC one grid step past a rule, every other rule passing: `nsrsa_mim_spacing.tcl` (MiM gap 0.595 µm, MIM.b 0.60) and
  `nsrsa_m1_spacing.tcl` (Metal1 gap 0.175 µm, M1.b 0.18) in the amplifier, `array_m1_spacing.tcl` (0.175 µm in the
  tile), each with its at-limit twin (`*_at_limit.tcl`, gap exactly 0.600 / 0.180 µm) that must pass;
- guard ring: `nsrsa_no_guardring.tcl` erases one side of the ring (the DRC deck passes it; the guard-ring check fails
  4 of the 6 MOS regions);
- garbled input and crashed tools: `tests/judges.tcl` (every parser and judge fed truncated, empty, garbled and one-off
  reports and tool outputs) and `tests/toolfail.tcl` (each of netgen, KLayout and Magic missing, crashing and silent
  first on `PATH`, for every step that runs it, on a copy holding a stale clean report: exit 2, one line, no report
  left; and `make` failing its LVS step on a crashing netgen in a copy of the tree).
A density copy with one layer alone just under its minimum is not built: the tile is under six minima (not-met
item `fault_density`). Tests that need a planted list or a failing target (`make release` with a planted not-met
list, the build step with an unknown target) copy the tree under `build/tests/` and edit the copy.

## The amplifier in one paragraph
BL → C1 (17 unit MiM caps of 1.16×1.16 µm, common centroid with CK and 2 dummies) → A → inverter M1/M2 → X → C2 → B → inverter M3/M4 → Y; PMOS reset
switch A–X (gate RSTB), NMOS reset switch B–Y (gate RST), M7 (gate X, source Y, drain A) the
positive feedback. In SG13G2 at 1.2 V each inverter has gm·ro ≈ 33, so the chain alone flips at
~2 mV: the threshold is set instead by an offset step generated inside the cell: a two-inverter
delay of RSTB lifts A through CK (one 1.16×1.16 µm unit, near the smallest MiM), so the bitline must discharge by
V_thr ≈ VDD·CK/C1 = VDD/17 ≈ 71 mV (plus the reset switches' injection and the precharge turn-off kick) before the stored
trip point is crossed again. The step is offset-compensated with the inverters (σ ≈ 1–4 mV) and tracks VDD.
Read with a 2 ns access window, the slow corners need more: after the step lands the inverters run away from
their trip points and the read must slew them back (at ss_cold, −40 °C, the inverters sit in weak inversion).
That is met by design, not by the window: the reset is held 10 ns (A re-settles after a write at ss_cold),
the step lands late (delay chain MD1/MD2 L 1.0 µm), C2 is one 1.64×2.92 µm MiM (7.3 fF) so X drives B
harder, the PMOS reset switch MR1 is 0.6 µm (its injection rises most at the fast corners), and a 3.2 µm
metal4 stub of D1 beside node A (0.91 fF) adds a negative step that lowers the threshold and narrows the
corner spread (`analysis/hand_report.md`, section 6).
See `analysis/hand_report.md`.

## How the threshold is measured (the spec rows)
As the column reads (`benches/column_threshold.cir`): BL floating behind the real precharge cell, the
lumped load of the other 126 cells taken from extraction (`bitcell_blcap` on the extracted bitcell plus what
the array's wiring adds per cell, and the column's periphery routing once, `flow/tile_blcap.tcl`: about
129 fF at tt; less the junctions of the leakage device that stands in for the unselected cells), one column protocol
for every corner (`obra::protocol` in `flow/common.tcl`: reset 10 ns from the precharge start, RSTB 1.3 ns
before WL, precharge off 0.1 ns before WL, QB must pass VDD/2 within 2 ns of WL), a read after a full-swing
write (`threshold_write`) and after a read of the opposite data (`threshold`), the discharge a 100 ps pulse
at WL must give for QB to flip inside the access window. The same bench gives the step-margin rows (the
offset step must land while the precharge holds BL) and, with 126 leaking cells of the worst data, a frozen
6σ offset and 1σ BL noise from `.noise`, and the neighbouring column's BLB falling full rail through the
extracted coupling, the no-flip margin rows. `nsrsa_polarity` holds the reset switches' polarity with the
offset step disabled (`flow/no_step.tcl`). The amplifier alone with BL driven (`nsrsa_threshold`) is
characterisation, printed beside the column figures (`flow/threshold_report.tcl`, `reports/threshold*.txt`).

## The read as the column is used (issue 21)
- **The macro's stated environment** (`obra::environ` in `flow/common.tcl`, written into every bench's `setup.inc`
  beside the protocol, and into the datasheet's timing rules): the package and pad in series with each of VDD and
  VSS, 0.2 Ω and 1 nH (`e_rpkg`, `e_lpkg`); the chip's decoupling across the macro's pins, 3.2 pF in series with
  4.5 Ω (`e_cdec`, `e_rdec`, issue 48): a ring of the kit's `sg13g2_decap_8` cells one row wide around the macro,
  96 cells, whose capacitance and series resistance `benches/decap_ring.cir` measures at every corner (3.24–3.54 pF,
  2.2–4.5 Ω; the values stated are the least and the largest, at ss, and `tests/use.tcl` holds them to that run);
  the next stage on every QB, an inverter of kit devices, nmos 0.3 / pmos 0.6 µm (`e_wqn`, `e_wqp`), and at most
  5 fF more (`e_cq`, QB's `max_capacitance` in the Liberty); the next reset within 10 ns of WL rising (`e_tqv`).
- **The drawn wires' resistance** (`flow/rails.tcl`, `flow/rails.py`; `make` writes `build/array16/rails_<corner>.txt`):
  KLayout measures on the tile's and the bitcell's GDS the amplifier rails (VDD Metal3 0.2 µm, VSS Metal1 0.3 µm per
  5.52 µm pitch), their extensions to the straps, the via cuts of each rail-to-strap junction (two columns of cuts,
  4 or more a level, since this issue: one cut a level gave the amplifier rows 27 Ω of junction at typical), the 1 µm Metal2 /
  Metal4 straps from the pins, the cells' VSS return (each column's VSS Metal2 per cell, its via2-3-4 stack onto
  the Metal5 strap across the write-driver row, that strap per column and to its via4 junction, which splits the
  Metal4 VSS strap between the two amplifier rows' junctions), and the bitcell's BL and WL per cell; the sheet and
  via resistances are the high end of the kit's Magic extraction rules at every corner (more wire resistance is the
  worse case for every row the rails feed; issue 48), scaled with the corner's temperature by TC1 / TC2 of the
  kit's parasitic wire resistor (subckt `Rparasitic`, `resistors_mod.lib`; 27 C nominal).
- **`benches/column_bounce.cir`**: sixteen columns on that supply network, the amplifiers released together, every
  column reading the worst data pattern (all read a 0; all read a 1 with the 126 other cells storing 0 and
  leaking); each column's selected cell at the far end of its 128-cell bitline (8 RC segments of the extracted
  load and the drawn BL resistance), the word line from a row driver of kit devices through the 16-cell row,
  QB loaded by the next stage and `e_cq`; the selected cells' read current and the write drivers' return through the
  column's VSS Metal2 and the write-driver row's strap into the Metal4 VSS strap the amplifiers share, as drawn
  (issue 48; that strap's via4 junction is a 2 × 2 cut array since). Figures: at each amplifier the worst droop of
  its own VDD − VSS below its value just before the release, and separately the largest overshoot above it, up to
  WL + `p_acc`; WL-to-QB of every column from WL 50 % at the macro's pin. Rows `bounce` (droop) and `bounce_over`
  (overshoot), each ≤ 20 mV (the project's budget for the supply network, not a row of the specification: see
  `spec/table.tcl`), and `wl_to_qb` (now measured here).
- **WL-to-QB over mismatch** (`column_bounce -mismatch 1 -param nmc=3`, `column_bounce_mc_<corner>.txt`): three
  fixed-seed draws of the sixteen columns (48 columns; every column's cell, amplifier, driver and next stage drawn),
  the read of a 0: rows `wl_to_qb_mc` (mean + 3σ over the 48 columns) and `wl_to_qb_mc_worst` (the worst column),
  each ≤ 2000 ps, at tt/ss/ff before and after extraction and at the extra corners. `make held` commits them;
  `make test` runs the first draw (sixteen columns, same seed) of each and holds every column against the held run
  (`flow/held_short.tcl`), and prints the figures of both.
- **Under the bounce**: `flow/bounce_replay.tcl` turns a recorded supply into the sources the column bench replays
  in every cycle (`column_threshold -param bnc=1 -netlist pre+FILE`), of each sign: `-sign dn` the amplifier with the
  worst droop, `-sign up` the one with the largest overshoot; rows `threshold_bounce`, `threshold_write_bounce`,
  `noflip_bounce`, `noflip_margin_bounce` hold the threshold and no-flip rows' limits under the droop, and the
  `*_over` rows (`column_threshold_bncup`, `column_noflip_bncup`) under the overshoot: each row at both its limits
  under both signs. The replay approximates the amplifier's own current by the one it drew in the
  recording (one of sixteen on the rails).
- **QB valid until it is sampled** (`benches/column_qbvalid.cir`): a read of 1 with the 126 other cells storing 0
  and leaking, QB watched for 60 ns after WL, disturbed as the no-flip rows disturb a read (issue 48): the
  neighbouring column's BLB falling full rail through the extracted coupling and staying down, the 6σ frozen offset
  taken from BL at the cell's read rate, 1σ BL noise sized from `.noise` over the whole watch, and the droop
  amplifier's supply replayed once (`flow/bounce_replay.tcl -sign dn -once`: the recording, then its last value
  held; in a trial at ff_hot after extraction the overshoot's supply gave the longer hold, so the droop is the sign
  that hurts this row): rows `qb_valid` (nominal) and `qb_valid_mc` (least of 40 MC samples, `make held`) at ss_cold
  and ff_hot require QB below VDD/2 for at least `e_tqv` = 10 ns. The amplifier has no output latch: the datasheet,
  the Liberty (RST `setup_rising` to every WL of −`e_tqv`) and the Verilog model (`T_QV`: a read held past it
  prints a protocol violation and drives QB to X) state the rule that the next reset comes within `e_tqv` of WL.
- **Reset power over mismatch**: `nsrsa_power -mismatch 1 -param nmc=40`, row `reset_power_mc` (mean + 3σ ≤ 40 µW)
  at tt/ss/ff and the extra corners.
- **Planted faults**: `faults/rails_doubled.tcl` (every strap, junction and rail resistor of the bounce bench doubled in
  a copy, schematic at tt: row `bounce` fails there), `faults/qb_overload.tcl` (QB loaded with 20 fF beside the inverter
  in a copy, extracted, ss: row `wl_to_qb` fails there); a fault of a deck is judged at its planted corner alone
  (`obra::deck_fault`: `spec/check.tcl -cols`), so a row already failing at another corner cannot make it look caught.
  `tests/use.tcl` holds the rails, replay and bounce bench's refusals of bad input (a missing rails file, a rails file
  measured for another column count) and every new row has its just-past-the-limit cases in
  `tests/cases/check_edges.txt`.
- Not measured twice yet (the second bench family): the list's item `xcheck_use`, for issue 41.

## The list of what is not yet met
`spec/notmet.tcl` is the one list, of two kinds of entry: a spec row's failing figure (row, corner, stage,
measured, limit, reason, issue) and an item: a cell, feature or planted fault of the specification or of an open
issue not built yet (id, what, the best figure or state so far, reason, the issue that will close it, and
a check command that prints today's figure and fails while the item is unbuilt or unmet: `flow/items.tcl`).
`spec/check.tcl` prints a listed failing figure as NOT MET (it does not fail the check), fails a listed
figure that passes, fails an impossible figure (outside the row's physical bound) whatever the list says,
and prints the list every run. `make test` runs every item's check (`tclsh flow/notmet.tcl items`): an item
whose check passes fails CI until it is taken off the list, and each check is also seen to pass on a
planted tree that meets it (`tests/cases/items_met.txt`). `make release` refuses, naming every entry, while
the list holds one (`tclsh flow/notmet.tcl release`). The block below is written from the list
(`tclsh flow/notmet.tcl readme -write`; `make test` fails when it differs):

<!-- notmet: begin (flow/notmet.tcl readme -write writes this block from spec/notmet.tcl) -->
Not yet met (37 spec-row figures, 14 items of the brief and the open issues;
`make release` refuses while any stands; `tclsh flow/notmet.tcl show` prints them):
- row `sa_area tt pre`: measured 156.2 (limit <= 150 um2); drawn extent 5.88 x 26.56 um (ring overhang); box 146.6, row share 147.8 um2 (#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn)
- row `sa_area tt post`: measured 156.2 (limit <= 150 um2); the same drawn extent, held with the extracted results (#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn)
- row `threshold ss_cold post`: measured 122.467 (limit 60..120 mV); read after a read of 0 at the extracted cell's current (43 uA at ss): the slow amplifier at -40 C needs more signal within 2 ns of WL; a real extracted cell's read gives 124.4 mV (#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job)
- row `threshold_write ss_cold post`: measured 120.3 (limit 60..120 mV); read after a full-swing write at the extracted cell's current: 0.3 mV over; a real extracted cell's read gives 121.9 mV (#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job)
- row `8t_threshold ss_cold post`: measured 126.09 (limit 60..120 mV); the 8T column read at the read port's current (RBL discharged at 8T cell's rate): the same slow amplifier at ss_cold (#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job)
- row `8t_threshold_sigma ss post`: measured 17.2743 (limit <= 15 mV); sample 23 of 40 (seed 1): the write of the opposite data fails under mismatch and the read flips at 0.22 mV; the other 39 give sigma 3.19 mV (#25 Bitcell margins under mismatch at every corner, and the write that fails under mismatch at ss)
- row `8t_threshold_sigma ss_cold post`: measured 22.4351 (limit <= 15 mV); the same sample 23 of 40 (seed 1): its write fails under mismatch and the read flips at 0.23 mV; the other 39 give sigma 7.58 mV (#25 Bitcell margins under mismatch at every corner, and the write that fails under mismatch at ss)
- row `8t_threshold_write ss_cold post`: measured 130.147 (limit 60..120 mV); the 8T column after a full-swing write at the read port's current, ss_cold extracted (#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job)
- row `threshold_bounce ss_cold post`: measured 122.954 (limit 60..120 mV); the ss_cold threshold without the bounce is already 122.5 mV (listed above); the droop (10.1 mV at column 0) adds 0.5 mV (#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job)
- row `threshold_bounce_over ss_cold post`: measured 122.954 (limit 60..120 mV); the same amplifier (column 0, the read of a 0) has the largest overshoot at ss_cold (10.1 mV): the same replay as the droop row (#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job)
- row `threshold_write_bounce ss_cold post`: measured 120.356 (limit 60..120 mV); the ss_cold read after a write without the bounce is already 120.3 mV (listed above); column 0's supply (droop and overshoot alike there) leaves it at the limit (#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job)
- row `threshold_write_bounce_over ss_cold post`: measured 120.356 (limit 60..120 mV); the ss_cold read after a write without the bounce is already 120.3 mV (listed above); column 0's supply (droop and overshoot alike there) leaves it at the limit (#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job)
- row `wl_to_qb ss_cold post`: measured 2018.21 (limit <= 2000 ps); extracted, the slowest column (0, the far end of the word line from the driver) at -40 C; ss after extraction 1885.5 ps (#49 The amplifier, version 2 (schematic): the threshold inside the window at every corner, the read fast enough over mismatch, and the reset power with room, as the column uses it)
- row `wl_to_qb_mc ss post`: measured 2029.37 (limit <= 2000 ps); 48 columns over mismatch: mean 1875.5 ps, sigma 51.3 ps (#49 The amplifier, version 2 (schematic): the threshold inside the window at every corner, the read fast enough over mismatch, and the reset power with room, as the column uses it)
- row `wl_to_qb_mc ss_cold post`: measured 2210.31 (limit <= 2000 ps); 48 columns over mismatch: mean 2013.9 ps, sigma 65.4 ps (#49 The amplifier, version 2 (schematic): the threshold inside the window at every corner, the read fast enough over mismatch, and the reset power with room, as the column uses it)
- row `wl_to_qb_mc_worst ss post`: measured 2065.69 (limit <= 2000 ps); the worst of 48 columns over mismatch (mean 1875.5 ps) (#49 The amplifier, version 2 (schematic): the threshold inside the window at every corner, the read fast enough over mismatch, and the reset power with room, as the column uses it)
- row `wl_to_qb_mc_worst ss_cold post`: measured 2260.51 (limit <= 2000 ps); the worst of 48 columns over mismatch (mean 2013.9 ps) (#49 The amplifier, version 2 (schematic): the threshold inside the window at every corner, the read fast enough over mismatch, and the reset power with room, as the column uses it)
- row `bounce ff pre`: measured 27.7539 (limit <= 20 mV); the worst droop, column 0 in the read of a 0; package 1 nH against 3.2 pF of decoupling (#26 A routable macro: pins on tracks, a power mesh, and an OpenROAD route in make test)
- row `bounce ff post`: measured 25.5708 (limit <= 20 mV); the worst droop, column 0 in the read of a 0, extracted cells (#26 A routable macro: pins on tracks, a power mesh, and an OpenROAD route in make test)
- row `bounce fs pre`: measured 22.0882 (limit <= 20 mV); the worst droop at the fast-nmos skew corner, schematic (16.8 mV after extraction) (#26 A routable macro: pins on tracks, a power mesh, and an OpenROAD route in make test)
- row `bounce ff_hot pre`: measured 34.6172 (limit <= 20 mV); the worst droop at ff, 1.32 V, 125 C (the largest reset current), schematic (#26 A routable macro: pins on tracks, a power mesh, and an OpenROAD route in make test)
- row `bounce ff_hot post`: measured 27.1354 (limit <= 20 mV); the worst droop at ff, 1.32 V, 125 C, extracted cells (#26 A routable macro: pins on tracks, a power mesh, and an OpenROAD route in make test)
- row `bounce_over ff pre`: measured 23.0129 (limit <= 20 mV); the largest overshoot, column 1 in the read of a 1, schematic (14.6 mV after extraction) (#26 A routable macro: pins on tracks, a power mesh, and an OpenROAD route in make test)
- row `bounce_over ff_hot pre`: measured 23.7993 (limit <= 20 mV); the largest overshoot at ff, 1.32 V, 125 C, schematic (17.4 mV after extraction) (#26 A routable macro: pins on tracks, a power mesh, and an OpenROAD route in make test)
- row `bounce tt v2`: measured 43.2495 (limit <= 20 mV); the worst droop at the sixteen amplifiers released together (column 0; today's extracted nsrsa: ff 25.6 mV, listed under #26): not traced yet; nsrsa2's output NOR is five to ten times wider than nsrsa's (M5/M6 1.5 um, M8 3.0 um) and a path VDD-M5-M6-M8-VSS is open from D1 falling until Y leaves its reset level; the threshold rows under the same droop pass (#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn)
- row `bounce ss v2`: measured 23.6761 (limit <= 20 mV); the worst droop at the sixteen amplifiers released together (column 0; today's extracted nsrsa: ff 25.6 mV, listed under #26): not traced yet; nsrsa2's output NOR is five to ten times wider than nsrsa's (M5/M6 1.5 um, M8 3.0 um) and a path VDD-M5-M6-M8-VSS is open from D1 falling until Y leaves its reset level; the threshold rows under the same droop pass (#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn)
- row `bounce ff v2`: measured 56.3166 (limit <= 20 mV); the worst droop at the sixteen amplifiers released together (column 0; today's extracted nsrsa: ff 25.6 mV, listed under #26): not traced yet; nsrsa2's output NOR is five to ten times wider than nsrsa's (M5/M6 1.5 um, M8 3.0 um) and a path VDD-M5-M6-M8-VSS is open from D1 falling until Y leaves its reset level; the threshold rows under the same droop pass (#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn)
- row `bounce_over tt v2`: measured 23.142 (limit <= 20 mV); the largest overshoot at the sixteen amplifiers released together: not traced yet, as the droop rows of this stage (the same release, the wider output NOR); the threshold rows under the same overshoot pass (#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn)
- row `bounce_over ff v2`: measured 39.032 (limit <= 20 mV); the largest overshoot at the sixteen amplifiers released together: not traced yet, as the droop rows of this stage (the same release, the wider output NOR); the threshold rows under the same overshoot pass (#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn)
- row `8t_threshold_sigma ss v2`: measured 16.758 (limit <= 15 mV); sample 1 of 40 (seed 1) flips at 0.22 mV, as today's sample 23 does, whose write of the opposite data fails under mismatch (the draws differ: nsrsa2 has more devices); not traced for this sample (#25 Bitcell margins under mismatch at every corner, and the write that fails under mismatch at ss)
- row `bounce fs v2`: measured 41.9058 (limit <= 20 mV); the worst droop at the sixteen amplifiers released together (column 0; today's extracted nsrsa: ff 25.6 mV, listed under #26): not traced yet; nsrsa2's output NOR is five to ten times wider than nsrsa's (M5/M6 1.5 um, M8 3.0 um) and a path VDD-M5-M6-M8-VSS is open from D1 falling until Y leaves its reset level; the threshold rows under the same droop pass (#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn)
- row `bounce sf v2`: measured 41.9808 (limit <= 20 mV); the worst droop at the sixteen amplifiers released together (column 0; today's extracted nsrsa: ff 25.6 mV, listed under #26): not traced yet; nsrsa2's output NOR is five to ten times wider than nsrsa's (M5/M6 1.5 um, M8 3.0 um) and a path VDD-M5-M6-M8-VSS is open from D1 falling until Y leaves its reset level; the threshold rows under the same droop pass (#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn)
- row `bounce ff_hot v2`: measured 73.9141 (limit <= 20 mV); the worst droop at the sixteen amplifiers released together (column 0; today's extracted nsrsa: ff 25.6 mV, listed under #26): not traced yet; nsrsa2's output NOR is five to ten times wider than nsrsa's (M5/M6 1.5 um, M8 3.0 um) and a path VDD-M5-M6-M8-VSS is open from D1 falling until Y leaves its reset level; the threshold rows under the same droop pass (#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn)
- row `bounce_over fs v2`: measured 21.6067 (limit <= 20 mV); the largest overshoot at the sixteen amplifiers released together: not traced yet, as the droop rows of this stage (the same release, the wider output NOR); the threshold rows under the same overshoot pass (#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn)
- row `bounce_over sf v2`: measured 23.2142 (limit <= 20 mV); the largest overshoot at the sixteen amplifiers released together: not traced yet, as the droop rows of this stage (the same release, the wider output NOR); the threshold rows under the same overshoot pass (#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn)
- row `bounce_over ff_hot v2`: measured 33.4906 (limit <= 20 mV); the largest overshoot at the sixteen amplifiers released together: not traced yet, as the droop rows of this stage (the same release, the wider output NOR); the threshold rows under the same overshoot pass (#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn)
- row `8t_threshold_sigma ss_cold v2`: measured 19.819 (limit <= 15 mV); sample 1 of 40 (seed 1) flips at 0.22 mV, as today's sample 23 does, whose write of the opposite data fails under mismatch (the draws differ: nsrsa2 has more devices); not traced for this sample (#25 Bitcell margins under mismatch at every corner, and the write that fails under mismatch at ss)
- `trim`: brief, next release: parallel trim current sources that shift the reset X/Y voltages, measured per code; today: not built (the hand analysis predicts under 1 mV per code from X/Y shifts alone: analysis/hand_report.md) (#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job)
- `injector`: brief, next release: a capacitive bitline noise injector (a MiM onto BL), drawn and signed off, with its rejection per corner; today: not built (#30 The capacitive bitline noise injector and the rejection it buys per trim code)
- `curve`: brief, next release: the sensitivity-versus-rejection curve (WL-to-QB against the largest rejected injection, one point per trim code, tt/ss/ff); today: not built (needs the trim and the injector) (#31 The sensitivity-versus-rejection curve, and the NSR-SA against the latch on it)
- `array8t`: brief, next release: the 8T read-port column as a 16x16 array with the same NSR-SA, signed off, with its checkerboard pattern at tt/ss/ff; today: the 8T cell and one read-port column are built and signed off (rows 8t_*); no array (#32 The 16x16 8T array with its pattern, and the 6T-against-8T table)
- `mim_centroid`: brief item 4: C1/C2 as cap_cmim, each drawn common-centroid with dummies (CK on C1's centroid, dummies on every side of the C1/CK array and of C2); today: CK off C1's centroid by 1.63 um in x, two dummies both in the top row, C2 one MiM without dummies (#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn)
- `tile_density`: the finished tile: the array filled (and sealed) clean on the full deck including its global density minima; today: every geometric rule clean on the kit-filled copy; six global density minima fail (Activ, GatPoly, Metal1-4) (#27 The finished tile: sealed, filled, and clean on the full deck including density)
- `fault_density`: issue 39 planted fault: a filled copy of the tile with one layer just under its density minimum (every other density and geometric rule met), failed by the tile's DRC verdict (density is inside it); today: density is inside the tile's DRC verdict (a drc.txt with drc_density 1 fails the judge: tests/judges.tcl; the real tile fails its verdict on its six density minima, a listed miss of tile_density); no copy with one layer alone under its minimum (#27 The finished tile: sealed, filled, and clean on the full deck including density)
- `routable`: a routable macro: signal pins on the router's layers and on tracks, and an OpenROAD route of a top holding array16 with 0 overflow and 0 violations; today: 18 of 93 signal pins on Metal1 (WL0-15, PCB, WE); the BL/BLB pins block global routing; no route in the flow (#26 A routable macro: pins on tracks, a power mesh, and an OpenROAD route in make test)
- `fault_c1_sigma`: brief planted fault: C1 opened in the layout pushes the threshold sigma over its limit (held by spec/check.tcl's sigma row); today: the fault opens all of C1: the amplifier never flips, held against a typed 60..120 mV, no sigma (#34 The brief's planted faults exactly as the brief words them, and a summary that is the same on every run)
- `xcheck_use`: issue 21's and 48's figures measured twice: the supply droop and overshoot, WL-to-QB as used and over mismatch, the threshold and no-flip margin under either sign of the bounce, QB held until the next reset as the neighbour reads and the reset power's MC mean + 3 sigma, each by the second bench family (flow/xcheck.tcl) in the pair tables; and the Liberty's QB hold check (RST setup_rising to WL<i> of -e_tqv) simulated by the second simulation's checks deck as its other checks are (tests/xcheck_liberty.tcl); today: measured once, by benches/column_bounce.cir (nominal and -mismatch 1), column_threshold (bnc=1), column_qbvalid.cir, nsrsa_power.cir and decap_ring.cir; no second deck (#41 Every reduction tested both ways, every figure measured twice, every row at every corner the specification names, and every miss kept on the list)
- `xcheck_8t_mc`: issue 47's 8T rows at ss and ff measured twice: the 8T threshold sigma and undefined-sample rows (held at tt, ss and ff since issue 47) by the second simulation's 8T Monte Carlo (benches/xcheck_mc_col8t.cir) at ss and ff, paired in tests/xcheck_mc.tcl; today: measured once at ss and ff (column8t_threshold_mc, 40 samples, seed 1); the second simulation's 8T Monte Carlo runs at tt only (#41 Every reduction tested both ways, every figure measured twice, every row at every corner the specification names, and every miss kept on the list)
- `v2_thr8`: issue 49 target: every 8T threshold row of the version-2 amplifier inside 60..120 mV with 10 mV on both sides (70..110) at the seven corners; today: ss_cold read after a write 117.1 mV, after a read 113.9 mV (reports/spec_nsrsa2.txt); the 6T rows are inside (ss_cold 109.9) (#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job)
- `v2_spread`: issue 49 target: the version-2 amplifier's 6T threshold spread over the seven corners at most half of today's (46.0 mV); today: 31.6 mV, ss_cold 109.9 to ff 78.4 (reports/spec_nsrsa2.txt) (#28 Trim, part 1: the parallel trim current sources of the brief, measured, and the trim form that does the job)
- `v2_fault_bias_open`: issue 49 planted fault: a bias line of the version-2 amplifier opened in a copy, caught; today: nsrsa2 has no bias (no bias input, no generator): there is no bias line to open; the other two planted faults on nsrsa2 are built (faults/nsrsa2_swap_reset_polarity.tcl, faults/nsrsa2_inv1_weak.tcl) (#22 C1, CK and C2 drawn as the brief asks: common-centroid with dummies, in an amplifier no larger than 150 um2 as drawn)
<!-- notmet: end -->

## Status
Not done: every entry of the list above (its block is the status of what is missing). Done: hand analysis
and the fixed spec table; NSR-SA, bitcell, periphery and latch SA schematics with
benches over corners and mismatch; all leaf-cell layouts and the tile DRC/LVS clean with extraction;
every spec row not on the list before and after extraction at tt/ss/ff and the extra corners passing
(`make test` -> `build/spec_pre_post.txt`); 16×16 array pattern at transistor level on the
schematic (`make pattern`) and on the C-only extracted tile (`make pattern-post`; `make test` runs it at ss),
judged per word by `flow/pattern_words.tcl` (`-param short=2`: the one corner word, row 15, in half the time);
planted faults (reset polarity at tt/ss/ff, X–Y short, C1 open, MiM and Metal1 spacing one grid step past with
at-limit twins, one side of the guard ring, M7 size, inverter-1 size, weak bitcell, W and L one grid step past the LVS
tolerance with just-inside twins, a port swap in every laid-out cell, a netgen-only mismatch: "Sign-off and its
judges" above; array WL short and M1 spacing; unseeded noise; LEF pin, Liberty entry,
Liberty protocol check and transition, Verilog delay and protocol, view pins/lint/link; 8T weak read port
in the cell and in the column; latch strobe too short). Views: LEF, Liberty per corner (`views/lib/`: every
WL→QB arc, RSTB→QB, SAE/PCB→Q, protocol checks, leakage and internal power), xschem symbols (`views/sym/`),
behavioural Verilog and a blackbox stub with the same scalar pins (`views/array16.v`,
`views/blackbox/array16.v`), datasheet (`make views`). The 8T cell and its read-port column with the same
NSR-SA (rows `8t_*`), and the latch SA with a real strobe compared with the NSR-SA (information:
`reports/latch_vs_nsrsa.txt`).

Bitlines are shielded from their neighbours: BLB runs on metal3 in the bitcell, precharge and write
driver, BL on metal2 beside the cell's VSS. Before, BLB of column c−1 ran 0.32 µm beside BL of column c
(0.50 fF per cell, 63 fF over 126 cells): a neighbour read of 1 (its BLB falling 300 mV) flipped a read of 1
at tt. Now 0.044 fF per cell; the no-flip margin with the neighbour falling full rail is 61 mV or more.

Every result names its inputs with their md5 (`# input PATH HASH`: deck, netlists, result files it took
figures from, the bench runner, the netlist check and the corner/protocol table, and the kit's model files
the run reads, named from `$PDK_ROOT`: `.spiceinit`, the OSDI models, `cornerMOSlv.lib`, `cornerCAP.lib`
and every file they include); `obra::read_results`, the one reader of results, refuses a stale one for
every caller (one line, exit 2). A bench removes its result before it runs.

Limits are counts, never seconds. ngspice is bounded by its own counts: `itl1`/`itl2`/`itl4`/`gminsteps`/
`srcsteps` (written out in every `setup.inc`) and a budget each deck declares in its header
(`* budget: points=P iterations=I`, per analysis): `setup.inc` arms `stop after P` (re-armed after each
`reset`), and the deck prints `rusage` after every analysis, from which `flow/ngspice.tcl` reads the
iterations of each. An analysis that needs more than P points (ngspice stops it there) or more than I iterations is over budget: a
nominal run fails; a Monte Carlo sample is undefined, counted in `n_overbudget`, and `spec/check.tcl`
fails every row of that result (never dropped). The budgets are four times the largest count seen at any
corner, schematic or extracted (`benches/*.cir` headers). The array pattern's step is its length over a
count of time points. Each run has its own folder, `build/runs/<bench>_<corner>_<stage>[_<tag>]_<hash of
mismatch, netlists, parameters, output>`, claimed by a lock file: a second writer of a live folder stops
with one line. Every ngspice runs one thread; KLayout's DRC runs one thread a job (`--density_thr=1`,
`--mp=1`); `make -j` shares the cores among the runs. A netlist under test is parsed first
(`flow/netlist_lib.tcl`: every X line names a known subcircuit with as many nodes as ports and only its
`name=value` parameters; ngspice would ignore anything after them) and a malformed one stops the bench. `make test`'s build step keeps its exit status
(`build/build_step.rc`, full log `build/build_step.log`) and a failing sub-make fails `make test`.

Every spec figure and every Liberty entry type has a second, independent measurement (issue 20): `make test`
prints the pair tables (`tests/xcheck_figures.tcl`, `tests/xcheck_mc.tcl`, `tests/xcheck_liberty.tcl`). It
changed the threshold benches: the column's discharge now comes at the extracted cell's read current (a 100 ps
charge packet of any size gave the slow amplifier more time than a real read; at ss it read 15 mV low), and
the bitline load counts the tile's periphery routing once and the leak device's junctions not twice. The
column threshold at ss_cold extracted is then above 120 mV (on the list).

Open beyond the list (information, not a spec row): the schematic's threshold margin at ss_cold (about 6 mV
inside the limit); the extracted step margin at ss is 100 ps nominal, 48 ps at the 40-sample minimum. The
8T column's MC after extraction at ss and ss_cold shows one sample (of 40, sample 23) whose write of the opposite
data fails (the 6T core's write under mismatch, issue 25): since the 8T σ row is held at tt/ss/ff (issue 47) it
stands on the list there.

WL-to-QB (row `wl_to_qb`) is the read of a 0 in the column bench (`column_threshold`, BL on the extracted
129 fF load at tt): extracted tt 878, ss 1369, ff 553, ss_cold 1500 ps. `column_read` (latch SA beside the NSR-SA,
a typed 60 fF bitline) and the array pattern keep a 5.5 ns reset; the threshold benches run the datasheet's
10 ns (`obra::protocol`).

Reproducibility: every Monte Carlo figure is fixed by its seed (`setseed`; noise as PWL from `sgauss`, since
ngspice 45 seeds `trnoise` from the process id). The column MC runs at a 50 ps largest step with a 6-halving
fine search (figures within 0.35 mV of 20 ps / 7 halvings, 2.2× faster).

Extra corners (beyond the specification's three): `make xcorners` holds every row the table sets at typical
conditions at fs and sf (1.20 V, 27 °C), the ss rows at ss_cold (1.08 V, −40 °C) and the ff rows at ff_hot
(1.32 V, 125 °C), before and after extraction with the MC rows (`spec/check.tcl -cols "fs sf ss_cold:ss ff_hot:ff"`,
`reports/spec_xcorners.txt`). `make test` runs their nominal 6T rows before and after extraction and holds
every other row (the 40-sample MC rows and the 8T rows at the extra corners) from the results `make xcorners`
commits to `reports/xcorners/` (`flow/freeze.tcl`): each names the sources it was made from (deck, netlists,
layout scripts, flow scripts) with their md5, and `spec/check.tcl -committed` stops on one whose source
changed since. No row is skipped.

Results `make test` holds (`make held`, `reports/held/`): on this machine kind (two cores) `make test` cannot
also run the longest benches within its 45-minute budget (a clean clone's CI at 75b5d5f, running them all:
91 min 49 s, of which 55 job-minutes the 40-sample MC, 16 the array pattern and about 25 the second simulation's
MC and Liberty pin and tile benches). `make` runs them and `make held` commits them to `reports/held/`
(`flow/freeze.tcl -by held`, as `make xcorners` does): the 40-sample MC of the spec rows before and after
extraction (6T and 8T at tt/ss/ff), the MC of QB's hold at ss_cold/ff_hot, the latch offset MC and the
two-amplifier MC at ss, the array pattern on the schematic at tt/ss/ff, and the second simulation's MC and Liberty
`pins`/`tile` benches at tt/ss/ff (`make print-HELD` lists them). A held Monte Carlo result carries its samples
(`# sample I ...` lines, from its runner's `.samples` file). `make test`'s build step (`HOLD=1`) copies each into `build/`
(`flow/hold.tcl`, a line `# held:` in the copy) instead of running its bench, and stops with one line on a held
result whose sources (deck, netlists, layout scripts, flow scripts, kit model files, each with its md5) changed
since: run `make held` (it re-runs the benches) and commit `reports/held/`. Every check reads the held
results as it reads a run's own; every other bench, the layouts, the faults and the rest of the second
simulation run in `make test`. The time table at the end of `make test` counts the held results as "held, not run".

**CI simulates what it judges (issue 47).** A cache is not a run: a simulator, a model file or a host on which
ngspice behaves differently would never be seen by the held copies alone. So every held result also runs in
`make test`, in a short form (`make held-short`, in the build step; `make print-HELD_SHORT` lists them, the same
names under `build/short/`), and is judged there:
- **Short Monte Carlo.** The 6T threshold and no-flip MC at tt/ss/ff and the 8T threshold MC at tt/ss/ff, before
  and after extraction, the QB-hold MC at ss_cold/ff_hot, the latch offset MC and the two-amplifier MC at ss, and the
  second simulation's 6T/8T MC: the same bench, corner, netlists and parameters, `SHORT_MC` = 8 samples of the same
  seed for the benches of the specification's Monte Carlo rows, `SHORT_MC_INFO` = 4 for the latch offset, the
  two-amplifier MC and the second simulation's MC (`mc_rules` in the Makefile writes the 40-sample and the short
  rules from one text). Their figures are held
  against the specification's Monte Carlo rows by `spec/check.tcl -rows ... -listed-may-pass 1` (`tests/held_short_tests.tcl`):
  the same rows, limits and corners as the 40-sample results, and each short figure is printed beside the held one.
  A figure the not-met list holds for the 40-sample run may pass in the short run (marked `~`): the 8T σ at ss after
  extraction fails at 40 samples because of sample 23 (its write fails, #25), which 8 samples do not draw.
- **The held result reproduced in part** (`flow/held_short.tcl SHORT HELD`). With the same seed the short run draws
  the held run's first 8 samples (ngspice: `setseed`, one `reset`, then a sample's analyses and a `reset`: sample k's
  draws depend on the seed and k alone; bit-identical on this machine). Each sample agrees with the held sample of the
  same index, field by field, within 3 counts of the bench's own resolution: a threshold 3 × 24 mV / 2^nfine
  (0.375 mV at the MC's nfine 6) of the fine search, the latch offset 3 × 300 mV / 4096 (its 12 halvings), a crossing
  time 3 × 1 ps, a node voltage 3 × 0.1 mV, flags exactly. The headers must name the same bench, corner, stage and
  parameters but for the short form's own (`nmc`, `short`), and the short run must be shorter. The second simulation's
  Liberty benches' short stimulus (`-param short=1`: the pins deck's word lines, D0/D1, control pins and even
  bitlines; the tile deck's first read cycle and its reset) is held figure by figure: capacitances within 3 %, static
  power 1 %, delays and transitions 2 ps, flags exactly. The array pattern's one-word form (`short=2`: row 15, the
  checkerboard written and read, then its inverse) must give the held run's verdict for that word.
  `tests/held_short_tests.tcl` plants held copies with one sample moved just past its tolerance (a threshold and a
  step margin: must fail) and just inside it (must pass), without samples, of another seed and not shorter.
- **The array pattern in CI.** The corner-word checkerboard-and-inverse pattern on the extracted tile at ss runs in
  full in `make test` (no longer held), and every pattern result prints its verdict per word
  (`flow/pattern_words.tcl`: corner, stage, word row, checkerboard or inverse, bits, NSR-SA and latch errors, the
  word's slowest WL-to-QB, PASS/FAIL).
- **Every held result has a short form that runs.** `tests/held_short.tcl` lists `make print-HELD` and fails on a
  held result whose short form is not in `HELD_SHORT`, has no rule, is not simulated (`make -n -B HOLD=1` shows no
  `flow/bench.tcl`/`flow/xcheck.tcl` run on it, or shows `flow/hold.tcl`), was not made in this run, or does not agree;
  the planted case adds `build/results/column_read_mc_tt.txt` to `HELD` in a Makefile copy and must fail naming it.

Layout rows (`sa_area`, `sa_pitch`): `make pex && tclsh spec/check.tcl -stage layout`. `sa_area` is the larger of the
NSR-SA's drawn extent over every layer (5.88 × 26.56 µm = 156.2 µm²: its p+ ring overhangs the 5.52 µm pitch by 0.18 µm
a side) and its share of the tile's SA row (the drawn extent of a row of 8 in `array16` / 8 = 147.8 µm²); its abutment
box (5.52 × 26.56 = 146.6 µm²) is printed beside them (`reports/areas.txt`). `sa_pitch` is the box's width against
two bitcell columns.
