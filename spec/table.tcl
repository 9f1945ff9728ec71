# spec/table.tcl -- the specification table of the brief (brief_2026-12-16), as Tcl data.
# One "row" per line of the brief's table; limits in force, the brief's figure beside
# them, the corners each applies at (column=corner), the bench and figure that measure
# it, the stage (pre: schematic, layout: drawn cell) and the revision reason, if any.
# Fixed at milestone 1 (analysis/hand_report.md): no limit was revised.
# The threshold rows are measured as the column reads (benches/column_threshold.cir: BL floating
# behind the real precharge on the extracted load, the column protocol, a flip counted only inside
# the access window). The amplifier alone with BL driven (nsrsa_threshold) is characterisation,
# printed beside them (flow/threshold_report.tcl), not a pass mark.
# The no-flip margin's 5 mV: the disturbances the bench applies (6 sigma of the .noise rms frozen at
# release, 1 sigma of it on BL, 126 leaking cells, the neighbouring BLB full rail) are the expected worst
# case; 5 mV more (> 10 x the BL-referred rms, 0.40-0.45 mV at tt/ss/ff) covers what the bench leaves out
# (supply and substrate noise, cell-to-cell leakage spread).
# Figures not met yet are listed, with their numbers and reason, in spec/notmet.tcl.
#
#   row ID {brief TEXT min X max Y unit U corners {col=corner ...} bench B figure F
#           stage pre|layout reason TEXT bound {LO HI}}
# bound: the physical bound of the figure ("" = none on that side), not a limit: a figure outside it
# cannot be real (a bench or parser fault) and spec/check.tcl FAILS it as impossible. By kind:
#   a bitline swing (thresholds, no-flip margin, injection threshold, mV): within +-1320 mV, the
#     largest supply (ff, 1.32 V): the bitline sits between VSS and VDD;
#   a standard deviation, a count of samples or flips, a time, a power, an area, |pitch error|: >= 0;
#   the step margin (precharge-off start minus node D at VDD/2, ps): <= p_rw - p_pw = 1200 ps, since the
#     offset step is launched by RSTB, which rises p_rw = 1.3 ns before WL, and the precharge turns off
#     p_pw = 0.1 ns before WL (obra::protocol);
#   the read SNM (mV): 0..660, the side of a square inside a butterfly lobe is at most VDD/2 (1.32 V / 2).

set spec_version 1

# The corners the rows name: process section of the MOS models, the MiM capacitor corner PAIRED with it,
# temperature (C) and supply (V). The pairing is the spec's: the slow MOS corner runs with the
# worst-case MiM (cap_wcs, the largest C1/C2/CK), the fast one with the best-case MiM (cap_bcs), every
# other with the typical MiM. flow/common.tcl's corner table is held equal to these rows (make test),
# and the independent benches (flow/xcheck.tcl) read their corners from here.
corner tt      {mos mos_tt cap cap_typ temp 27  vdd 1.20}
corner ss      {mos mos_ss cap cap_wcs temp 125 vdd 1.08}
corner ff      {mos mos_ff cap cap_bcs temp -40 vdd 1.32}
corner tt_lv   {mos mos_tt cap cap_typ temp 27  vdd 1.08}
corner tt_hv   {mos mos_tt cap cap_typ temp 27  vdd 1.32}
corner fs      {mos mos_fs cap cap_typ temp 27  vdd 1.20}
corner sf      {mos mos_sf cap cap_typ temp 27  vdd 1.20}
corner ss_cold {mos mos_ss cap cap_wcs temp -40 vdd 1.08}
corner ff_hot  {mos mos_ff cap cap_bcs temp 125 vdd 1.32}

row supply_lo {
    brief "1.2 V +-10 %: flip threshold 60-120 mV at 1.08 V (column read after a write)"
    min 60 max 120 unit mV corners {tt=tt_lv} bench column_threshold figure thr_w_mv
    stage pre reason "" bound {-1320 1320} }
row supply_hi {
    brief "1.2 V +-10 %: flip threshold 60-120 mV at 1.32 V (column read after a write)"
    min 60 max 120 unit mV corners {tt=tt_hv} bench column_threshold figure thr_w_mv
    stage pre reason "" bound {-1320 1320} }
row threshold {
    brief "BL discharge that flips the output 60-120 mV (column read, BL floating, after a read of 0)"
    min 60 max 120 unit mV corners {tt=tt ss=ss ff=ff} bench column_threshold figure thr_r_mv
    stage pre reason "" bound {-1320 1320} }
row threshold_write {
    brief "(same row) BL discharge that flips the output 60-120 mV, column read after a full-swing write"
    min 60 max 120 unit mV corners {tt=tt ss=ss ff=ff} bench column_threshold figure thr_w_mv
    stage pre reason "" bound {-1320 1320} }
row threshold_sigma {
    brief "sigma of threshold <= 15 mV over 40 fixed-seed MC runs"
    min {} max 15 unit mV corners {tt=tt ss=ss ff=ff} bench column_threshold_mc figure thr_sigma_mv
    stage pre reason "" bound {0 {}} }
row threshold_mc_undef {
    brief "(same row) every MC sample flips within the 400 mV search range"
    min {} max 0 unit samples corners {tt=tt ss=ss ff=ff} bench column_threshold_mc figure n_undef
    stage pre reason "" bound {0 {}} }
row step_margin {
    brief "(column timing) offset step lands before the precharge turns off (D at VDD/2 first)"
    min 0 max {} unit ps corners {tt=tt ss=ss ff=ff} bench column_threshold figure step_margin_ps
    stage pre reason "" bound {{} 1200} }
row step_margin_mc {
    brief "(same row) its minimum over the 40 MC samples"
    min 0 max {} unit ps corners {tt=tt ss=ss ff=ff} bench column_threshold_mc figure step_margin_ps
    stage pre reason "" bound {{} 1200} }
row noflip {
    brief "no flip with 0 mV discharge plus noise sized from .noise (column read of a 1: 6-sigma frozen offset, BL noise, 126-cell leakage, neighbour BLB full rail)"
    min {} max 0 unit flips corners {tt=tt ss=ss ff=ff} bench column_noflip figure flips
    stage pre reason "" bound {0 {}} }
row noflip_mc {
    brief "(same row) over the 40 MC samples"
    min {} max 0 unit flips corners {tt=tt ss=ss ff=ff} bench column_noflip_mc figure flips
    stage pre reason "" bound {0 {}} }
row noflip_margin {
    brief "(same row) no-flip margin: smallest extra discharge that flips, beyond those disturbances, >= 5 mV"
    min 5 max {} unit mV corners {tt=tt ss=ss ff=ff} bench column_noflip figure noflip_margin_mv
    stage pre reason "" bound {-1320 1320} }
row noflip_margin_mc {
    brief "(same row) its minimum over the 40 MC samples"
    min 5 max {} unit mV corners {tt=tt ss=ss ff=ff} bench column_noflip_mc figure noflip_margin_mv
    stage pre reason "" bound {-1320 1320} }
row polarity {
    brief "reset switches placed as in the paper: with the offset step off, injection alone needs a discharge to flip (> 0 mV)"
    min 0 max {} unit mV corners {tt=tt ss=ss ff=ff} bench nsrsa_polarity figure thr_inj_mv
    stage pre reason "" bound {-1320 1320} }
row wl_to_qb {
    brief "WL-to-QB time <= 2 ns at ss/1.08 V (read of a 0 as used: farthest cell, row driver, QB loaded by the next stage + max_capacitance, 16 columns on the tile's supply; held at tt, ff too)"
    min {} max 2000 unit ps corners {tt=tt ss=ss ff=ff} bench column_bounce figure t_wl_qb_ps
    stage pre reason "" bound {0 {}} }
row reset_power {
    brief "reset power <= 40 uW per SA"
    min {} max 40 unit uW corners {tt=tt ss=ss ff=ff} bench nsrsa_power figure p_reset_uw
    stage pre reason "" bound {0 {}} }
row reset_power_mc {
    brief "(same row) reset power over the 40 fixed-seed MC samples: mean + 3 sigma <= 40 uW per SA"
    min {} max 40 unit uW corners {tt=tt ss=ss ff=ff} bench nsrsa_power_mc figure p_m3s_uw
    stage pre reason "" bound {0 {}} }

# ---- group use: the read as the column is used (issue 21) ----------------------------------------------
# benches/column_bounce.cir: sixteen columns on the tile's VDD/VSS network (straps, junction vias and amplifier
# rails measured on the GDS with the kit's high-end sheet and via resistances scaled to the corner's temperature,
# flow/rails.tcl; the cells' read current returned through the write-driver row's strap as drawn; the package and
# pad and the chip's decoupling with its series resistance, as the datasheet states them, obra::environ), the
# sixteen amplifiers released together, every column reading the worst data pattern (all read 0; all read 1 with
# the 126 other cells leaking). bounce: the worst droop of an amplifier's own VDD - VSS below its value just
# before the release, up to the end of the access window; bounce_over: the largest rise above it. Their 20 mV is
# the project's budget for the supply network, not a row of the specification: the +-20 mV supply steps that
# moved the threshold by 10-11 mV at tt (issue 21), about two thirds of the threshold rows' smallest margin at
# tt/ss/ff (15.9 mV). The threshold and no-flip rows are held again under each sign: the supply of the amplifier
# with the worst droop (column_*_bnc) and of the one with the largest overshoot (column_*_bncup), replayed in the
# column bench (flow/bounce_replay.tcl -sign dn / up, column_threshold bnc=1): each row at both of its limits
# under both, so the sign that hurts it is among them.
row bounce {
    brief "(project budget) supply droop at every NSR-SA, 16 released together, worst data pattern <= 20 mV"
    min {} max 20 unit mV corners {tt=tt ss=ss ff=ff} bench column_bounce figure bounce_mv
    stage pre reason "" bound {0 1320} }
row bounce_over {
    brief "(project budget) supply overshoot at every NSR-SA, 16 released together, worst data pattern <= 20 mV"
    min {} max 20 unit mV corners {tt=tt ss=ss ff=ff} bench column_bounce figure bounce_over_mv
    stage pre reason "" bound {0 1320} }
row threshold_bounce {
    brief "(threshold row) BL discharge that flips 60-120 mV, read after a read of 0, under the worst supply droop"
    min 60 max 120 unit mV corners {tt=tt ss=ss ff=ff} bench column_threshold_bnc figure thr_r_mv
    stage pre reason "" bound {-1320 1320} }
row threshold_write_bounce {
    brief "(threshold row) BL discharge that flips 60-120 mV, read after a write, under the worst supply droop"
    min 60 max 120 unit mV corners {tt=tt ss=ss ff=ff} bench column_threshold_bnc figure thr_w_mv
    stage pre reason "" bound {-1320 1320} }
row noflip_bounce {
    brief "(no-flip row) no flip with 0 mV discharge plus the noise of the no-flip row, under the worst supply droop"
    min {} max 0 unit flips corners {tt=tt ss=ss ff=ff} bench column_noflip_bnc figure flips
    stage pre reason "" bound {0 {}} }
row noflip_margin_bounce {
    brief "(no-flip row) no-flip margin >= 5 mV under the worst supply droop"
    min 5 max {} unit mV corners {tt=tt ss=ss ff=ff} bench column_noflip_bnc figure noflip_margin_mv
    stage pre reason "" bound {-1320 1320} }
row threshold_bounce_over {
    brief "(threshold row) BL discharge that flips 60-120 mV, read after a read of 0, under the largest supply overshoot"
    min 60 max 120 unit mV corners {tt=tt ss=ss ff=ff} bench column_threshold_bncup figure thr_r_mv
    stage pre reason "" bound {-1320 1320} }
row threshold_write_bounce_over {
    brief "(threshold row) BL discharge that flips 60-120 mV, read after a write, under the largest supply overshoot"
    min 60 max 120 unit mV corners {tt=tt ss=ss ff=ff} bench column_threshold_bncup figure thr_w_mv
    stage pre reason "" bound {-1320 1320} }
row noflip_bounce_over {
    brief "(no-flip row) no flip with 0 mV discharge plus the noise of the no-flip row, under the largest supply overshoot"
    min {} max 0 unit flips corners {tt=tt ss=ss ff=ff} bench column_noflip_bncup figure flips
    stage pre reason "" bound {0 {}} }
row noflip_margin_bounce_over {
    brief "(no-flip row) no-flip margin >= 5 mV under the largest supply overshoot"
    min 5 max {} unit mV corners {tt=tt ss=ss ff=ff} bench column_noflip_bncup figure noflip_margin_mv
    stage pre reason "" bound {-1320 1320} }
# WL-to-QB over mismatch (issue 48): a read path is signed off at its worst column. column_bounce_mc: the as-used
# bench with every column's cell, amplifier, row-driver and next-stage devices drawn from the fixed-seed Monte
# Carlo, three draws of sixteen columns (48 in all; make test: its first draw, held against the committed run):
# the mean + 3 sigma over the columns and the worst column, each held to the WL-to-QB limit
row wl_to_qb_mc {
    brief "(WL-to-QB row) over mismatch, 48 columns as used (3 fixed-seed draws of 16): mean + 3 sigma <= 2 ns at ss/1.08 V (held at tt, ff too)"
    min {} max 2000 unit ps corners {tt=tt ss=ss ff=ff} bench column_bounce_mc figure t_wl_qb_m3s_ps
    stage pre reason "" bound {0 {}} }
row wl_to_qb_mc_worst {
    brief "(WL-to-QB row) over mismatch, 48 columns as used: the worst column <= 2 ns at ss/1.08 V (held at tt, ff too)"
    min {} max 2000 unit ps corners {tt=tt ss=ss ff=ff} bench column_bounce_mc figure t_wl_qb_max_ps
    stage pre reason "" bound {0 {}} }
# QB valid until it is sampled: a read of 1 (no discharge, the 126 other cells storing 0 and leaking) must keep QB
# below VDD/2 from WL until the next reset, which the datasheet requires within e_tqv = 10 ns of WL rising
# (obra::environ); the figure is the time from WL 50 % to QB's first rise through VDD/2, watched for 60 ns. The
# read is disturbed as the no-flip rows disturb it (issue 48): the neighbouring BLB falling full rail (and staying
# down), the 6-sigma frozen offset, the BL noise sized from .noise and the replayed supply droop.
# Held at the corners where leakage is largest (ff_hot) and the amplifier slowest (ss_cold).
row qb_valid {
    brief "a read of 1 keeps QB below VDD/2 until the next reset (>= 10 ns after WL), 126 cells leaking"
    min 10 max {} unit ns corners {ss=ss_cold ff=ff_hot} bench column_qbvalid figure t_hold_ns
    stage pre reason "" bound {0 {}} }
row qb_valid_mc {
    brief "(same row) its least over the 40 fixed-seed MC samples"
    min 10 max {} unit ns corners {ss=ss_cold ff=ff_hot} bench column_qbvalid_mc figure t_hold_min_ns
    stage pre reason "" bound {0 {}} }
row sa_area {
    brief "SA area <= 150 um2"
    min {} max 150 unit um2 corners {tt=tt} bench nsrsa_layout figure area_um2
    stage layout reason "" bound {0 {}} }
row sa_pitch {
    brief "SA pitch-matched to two bitcell columns (width - 2 x bitcell width)"
    min 0 max 0 unit um corners {tt=tt} bench nsrsa_layout figure pitch_err_um
    stage layout reason "" bound {0 {}} }
row read_snm {
    brief "read SNM >= 150 mV at typical"
    min 150 max {} unit mV corners {tt=tt} bench bitcell_butterfly figure read_snm_mv
    stage pre reason "" bound {0 660} }

# ---- group 8t: the 8T read-port column (issue 14, item 3) ----------------------------------------------
# The same nsrsa on the 8T read bitline: benches/column8t_threshold.cir (RBL floating behind the RBL
# precharge cells/rblpre, load 126 x the extracted 8T cell's RBL capacitance from bitcell8t_rblcap, two
# real 8T cells, the write through the 6T bitlines, the read with RWL, the column protocol and bisection
# of the 6T rows). Limits: those of the 6T rows. column8t_noflip: 126 unselected cells leaking into RBL
# (worst data), the 6-sigma frozen offset and 1-sigma noise of the 6T no-flip rows (no neighbour term:
# nothing beside RBL moves during a read). make test: tt/ss/ff nominal and the 40-sample MC at tt,
# pre and post; make 8t-col adds the MC at ss/ff and the extra corners.
row 8t_threshold {
    brief "8T column: RBL discharge that flips the output 60-120 mV (RBL floating, after a read of 0)"
    min 60 max 120 unit mV corners {tt=tt ss=ss ff=ff} bench column8t_threshold figure thr_r_mv
    stage pre reason "" bound {-1320 1320} }
row 8t_threshold_write {
    brief "(same row) 8T column: read after a full-swing write of the opposite data"
    min 60 max 120 unit mV corners {tt=tt ss=ss ff=ff} bench column8t_threshold figure thr_w_mv
    stage pre reason "" bound {-1320 1320} }
row 8t_threshold_sigma {
    brief "8T column: sigma of threshold <= 15 mV over 40 fixed-seed MC runs"
    min {} max 15 unit mV corners {tt=tt ss=ss ff=ff} bench column8t_threshold_mc figure thr_sigma_mv
    stage pre reason "" bound {0 {}} }
row 8t_threshold_mc_undef {
    brief "(same row) every MC sample flips within the 400 mV search range"
    min {} max 0 unit samples corners {tt=tt ss=ss ff=ff} bench column8t_threshold_mc figure n_undef
    stage pre reason "" bound {0 {}} }
row 8t_step_margin {
    brief "8T column timing: offset step lands before the precharge turns off (D at VDD/2 first)"
    min 0 max {} unit ps corners {tt=tt ss=ss ff=ff} bench column8t_threshold figure step_margin_ps
    stage pre reason "" bound {{} 1200} }
row 8t_noflip {
    brief "8T column: no flip with 0 mV discharge plus noise (6-sigma offset, RBL noise, 126-cell RBL leakage)"
    min {} max 0 unit flips corners {tt=tt ss=ss ff=ff} bench column8t_noflip figure flips
    stage pre reason "" bound {0 {}} }
row 8t_noflip_margin {
    brief "(same row) 8T no-flip margin: smallest extra discharge that flips, beyond those disturbances, >= 5 mV"
    min 5 max {} unit mV corners {tt=tt ss=ss ff=ff} bench column8t_noflip figure noflip_margin_mv
    stage pre reason "" bound {-1320 1320} }
row 8t_wl_to_qb {
    brief "8T column: RWL-to-QB time <= 2 ns at ss/1.08 V (held at tt, ff too; read of 0)"
    min {} max 2000 unit ps corners {tt=tt ss=ss ff=ff} bench column8t_threshold figure t_wl_qb_ps
    stage pre reason "" bound {0 {}} }
