# OBRA — NSR-SA SRAM read column in IHP SG13G2 (1.2 V)

A port of the offset-compensated, non-strobed regenerative sense amplifier (NSR-SA,
Verma & Chandrakasan, ISSCC 2008) from 45 nm to IHP SG13G2, for a single-ended SRAM
read path, with its own 6T bitcell, precharge, write driver and a conventional latch SA.

## Two commands (fresh machine of the `chip` kind: ngspice 45, Magic 8.3, netgen, KLayout 0.30, tclsh 8.6, `PDK_ROOT` with ihp-sg13g2)

    make          # main job: tools check, hand analysis, benches at tt/ss/ff, 40-sample MC,
                  # planted faults, then reports/summary.txt (spec table + MC summary)
    make test     # CI short form: the same benches, the checker's own tests, the faults;
                  # prints each test as "pass"/"FAIL" and ends with "N passed, M failed"

`make help` lists every target (`hand`, `sim`, `mc`, `mc500`, `check`, `faults`, `test`, `clean`).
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

Run one bench by hand: `tclsh flow/bench.tcl nsrsa_threshold ss` (corners `tt`, `ss` = 1.08 V/125 °C,
`ff` = 1.32 V/−40 °C, `tt_lv`/`tt_hv` = tt at 1.08/1.32 V; `-mismatch 1 -param nmc=40 -param seed=1`
for Monte Carlo).

## The amplifier in one paragraph
BL → C1 (4.4×4.4 µm MiM) → A → inverter M1/M2 → X → C2 → B → inverter M3/M4 → Y; PMOS reset
switch A–X (gate RSTB), NMOS reset switch B–Y (gate RST), M7 (gate X, source Y, drain A) the
positive feedback. In SG13G2 at 1.2 V each inverter has gm·ro ≈ 33, so the chain alone flips at
~2 mV: the threshold is set instead by an offset step generated inside the cell: a two-inverter
delay of RSTB lifts A through CK (1.14×1.14 µm, the smallest MiM), so the bitline must discharge by
V_thr = VDD·CK/C1 ≈ 90 mV before the stored trip point is crossed again. The step is offset-compensated
with the inverters (σ ≈ 1 mV) and tracks VDD. See `analysis/hand_report.md`.

## Status
Milestone 1 (skeleton, runner, hand analysis, spec table, checker) and the NSR-SA schematic benches.
Layout, DRC/LVS/PEX, array and views are open issues; the layout rows of the spec (`sa_area`,
`sa_pitch`) are checked with `tclsh spec/check.tcl -stage layout` once the layout exists.
