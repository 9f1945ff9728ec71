# OBRA — NSR-SA SRAM read column in IHP SG13G2 (1.2 V)

A port of the offset-compensated, non-strobed regenerative sense amplifier (NSR-SA,
Verma & Chandrakasan, ISSCC 2008) from 45 nm to IHP SG13G2, for a single-ended SRAM
read path, with its own 6T bitcell, precharge, write driver and a conventional latch SA.

## Two commands (fresh machine of the `chip` kind: ngspice 45, Magic 8.3, netgen, KLayout 0.30, tclsh 8.6, `PDK_ROOT` with ihp-sg13g2)

    make          # main job: tools check, hand analysis, benches at tt/ss/ff, 40-sample MC,
                  # array pattern, layouts (DRC, LVS, PEX), post-layout benches, planted faults,
                  # then reports/summary.txt (spec table pre/post, MC, sign-off, faults)
    make test     # CI short form: benches at tt/ss/ff (and the extra corners), the 40-sample MC of the spec rows,
                  # all of it before and after extraction, corner-word pattern, DRC/LVS/PEX of every
                  # cell and the tile, the checker's own tests and every planted fault; prints each test
                  # as "pass"/"FAIL", the time of each step, and ends with "N passed, M failed"
                  # (the access-time MC, the extra-corner MC and the extracted-tile pattern at tt/ff
                  # run in `make`, `make mc-access`, `make xcorners`, `make pattern-post`)

`make test` on a clean clone: about 20 min on 8 cores, 81 CPU-minutes (so about 45 min on 2 cores); the
table at its end gives the time of each step.

`make help` lists every target (`hand`, `sim`, `mc`, `mc500`, `pattern`, `pattern-full`, `drc`, `lvs`, `pex`,
`post`, `xcorners`, `plots`, `faults`, `check`, `test`, `clean`).
Everything is built under `build/` (git-ignored); `make -j` is safe.
Nothing needs installing: every tool the brief names is on this machine in the version it names
(ngspice 45, Magic 8.3.629, netgen 1.5, KLayout 0.30.8); `make check-tools` stops with one line if not.

## What is where
| path | what |
|---|---|
| `cells/nsrsa/nsrsa.spice` | the NSR-SA, subckt `nsrsa BL RST RSTB QB VDD VSS` (single source) |
| `cells/{bitcell,precharge,wdrv,latchsa}/` | the other leaf cells (ports as in DEVELOPERS.md) |
| `analysis/hand.tcl`, `analysis/hand_report.md` | hand analysis from ngspice operating points; the report is what `make hand` prints |
| `spec/table.tcl`, `spec/check.tcl` | the brief's table as Tcl data; the checker (`row | brief | limit | tt | ss | ff | margin | PASS/FAIL`) |
| `benches/*.cir` | ngspice decks; each includes `setup.inc` written by `flow/ngspice.tcl` (corner, temperature, VDD, netlists) and prints `RESULT name value` |
| `flow/` | `bench.tcl` (run one bench at one corner → `build/results/<bench>_<corner>.txt`), `ngspice.tcl`, `check_tools.tcl`, reports |
| `faults/` | planted faults; each makes a faulty copy in `build/faults/` and exits 0 only if its check fails |
| `tests/run.tcl`, `tests/cases/` | the assertions of `make test`; inputs the project wrote |
| `cells/<cell>/<cell>_layout.tcl` | Magic Tcl layout of each leaf cell → `build/<cell>/<cell>.{mag,gds}` (`flow/layout.tcl gds|drc|lvs|pex|area CELL`) |
| `cells/array16/` | `gen_array16.tcl` writes `array16.spice`: 16×16 bitcells, per column precharge, wdrv, nsrsa; latchsa per column pair |
| `cells/array16/array16_layout.tcl` | the array tile (55.0 × 109.96 µm), leaf cells placed by pitch; even-column NSR-SAs below the bitlines, odd-column ones (flipped) above; `make array-layout` (DRC with density on a kit-filled copy, LVS, C-only extraction), render `build/plots/array16.png` |

### `array16` ports (in order)
`WL0..WL15 D0..D15 QB0..QB15 Q0..Q7 BL0..BL15 BLB0..BLB15 PCB WE RST RSTB SAE VDD VSS` —
word lines, write data per column, NSR-SA outputs per column (1 = the cell read stores 0 on BL),
latch-SA outputs per column pair (senses the even column), bitlines (for the bench's lumped load of
the other 112 cells of a 128-cell bitline), precharge (low = on), write enable (whole word),
NSR-SA reset pair, latch strobe, supplies.

Run one bench by hand: `tclsh flow/bench.tcl nsrsa_threshold ss` (corners `tt`, `ss` = 1.08 V/125 °C,
`ff` = 1.32 V/−40 °C, `tt_lv`/`tt_hv` = tt at 1.08/1.32 V, `fs`/`sf` = the skew corners at 1.20 V/27 °C, `ss_cold` = ss/1.08 V/−40 °C, `ff_hot` = ff/1.32 V/125 °C; `-mismatch 1 -param nmc=40 -param seed=1`
for Monte Carlo).

## The amplifier in one paragraph
BL → C1 (15 unit MiM caps of 1.16×1.16 µm, common centroid with CK and 4 dummies) → A → inverter M1/M2 → X → C2 → B → inverter M3/M4 → Y; PMOS reset
switch A–X (gate RSTB), NMOS reset switch B–Y (gate RST), M7 (gate X, source Y, drain A) the
positive feedback. In SG13G2 at 1.2 V each inverter has gm·ro ≈ 33, so the chain alone flips at
~2 mV: the threshold is set instead by an offset step generated inside the cell: a two-inverter
delay of RSTB lifts A through CK (one 1.16×1.16 µm unit, near the smallest MiM), so the bitline must discharge by
V_thr ≈ VDD·CK/C1 = VDD/15 ≈ 80 mV (90-107 mV with parasitics and corners) before the stored trip point is crossed again. The step is offset-compensated
with the inverters (σ ≈ 1 mV) and tracks VDD. See `analysis/hand_report.md`.

## Status
Done: hand analysis and the fixed spec table; NSR-SA, bitcell, periphery and latch SA schematics with
benches over corners and mismatch; all leaf-cell layouts DRC/LVS clean with extraction, and every spec row
passing before and after extraction at tt/ss/ff (`make test` -> `build/spec_pre_post.txt`, every row incl. the 40-sample MC; `make post` also runs the information MC; `reports/spec_pre_post.txt`);
16×16 array pattern at transistor level on the schematic (`make pattern`) and on the C-only extracted tile
(`make pattern-post`; `make test` runs it at ss); planted faults (reset polarity, X–Y short, C1 open,
MiM spacing, guard ring, M7 size, inverter-1 size, weak bitcell; array WL short and M1 spacing; `make test TEST_ARRAY=0` skips the
array tile). Views: LEF, Liberty per corner (`views/lib/`: WL→QB as NLDM tables over WL transition × QB load, and
input pin capacitances, from the extracted benches `column_read_nldm` and `pin_caps` in `build/results_post`), xschem symbols (`views/sym/`), behavioural
Verilog, datasheet (`make views`).

Column timing the figures rely on (datasheet): reset held 5.5 ns from the precharge start after a write or
a read (~2.2 ns for the precharge to restore BL at ss, then t_RST = 3 ns: `threshold_write` row, bench
`nsrsa_wthreshold`: node A must re-settle after C1 couples the full BL swing), RSTB 1.3 ns before WL,
precharge held until 0.1 ns before WL so the offset step lands with BL held.

Array tile: DRC 0 on the kit deck's geometric rules and Magic drc(full), LVS match (netgen, KLayout deep).
Open:
- the deck's global density minima on the tile (Activ, GatPoly, Metal1-4 below 35 %/15 % even after the
  kit's fill: a chip-level figure a 6000 µm² dense tile cannot reach; numbers in `build/array16/drc.txt`);
- the threshold with the bitline floating, as the column really reads (information bench
  `nsrsa_threshold_floating`, printed by `make test` for the schematic and the extraction): 108/99/121 mV
  schematic (tt/ss/ff) and 121/131/131 mV extracted, against 95/84/107 mV extracted with BL driven (the spec
  row's bench). Causes, measured: (1) precharge turn-off kicks BL up 14-18 mV (27 at ss extracted) after the SA has stored its trip
  point, and with BL floating A sees C1 in series with the bitline, so kick-back from X and B weighs more
  (ratio floating/driven 1.20-1.28 where the step lands with BL held); (2) at ss after extraction the offset
  step lands late (`nsrsa_step_timing`: node D at VDD/2 1095 ps after RSTB; precharge ends at 1200 ps), so
  part of it is shared with the floating bitline (ratio 1.56). Tried on the extracted netlist, not adopted:
  C1 17 units (two dummies to C1) with precharge held to 1.6 ns gives 108/112/120 mV floating and
  85/75/96 mV driven; C1 18 units gives 104/110/115 and 81/72/91 mV, at the cost of three of the four
  dummies of the common-centroid array. Reports: `reports/nsrsa_threshold_floating*.txt`.

Reproducibility: every Monte Carlo figure is fixed by its seed. The no-flip bench's bitline noise is
trnoise's process (a Gaussian sample every 10 ps, linearly interpolated) written as a PWL from `sgauss`:
ngspice 45 draws `trnoise` from a pool seeded by the process id, not by `setseed`, so the same seed gave
different noise on every run. The threshold bisection refines every sample to 0.19 mV around the first
sample's figure (7 transients instead of 11); `make test` runs the 40-sample MC rows before and after extraction.

Extra corners (beyond the brief's three): `make xcorners` holds every row the table sets at typical
conditions at fs and sf (1.20 V, 27 °C), the ss rows at ss_cold (1.08 V, −40 °C: the self-biased
inverters are slowest there) and the ff rows at ff_hot (1.32 V, 125 °C), before and after extraction
with the MC rows (`spec/check.tcl -cols "fs sf ss_cold:ss ff_hot:ff"`, `reports/spec_xcorners.txt`);
`make test` runs their nominal rows before and after extraction. Found there: after a write, node A
re-settles slowest at ss_cold; with t_RST = 3 ns the extracted `threshold_write` is 126 mV, so the
datasheet asks t_RST ≥ 3.5 ns at ss_cold (`TRST_ss_cold` in the Makefile); the brief's corners keep 3 ns.

Layout rows (`sa_area`, `sa_pitch`): `make pex && tclsh spec/check.tcl -stage layout`.
