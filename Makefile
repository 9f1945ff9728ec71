# OBRA -- NSR-SA SRAM read column in IHP SG13G2.  `make help` lists the targets.
SHELL := /bin/bash
TCLSH ?= tclsh
B     := build
R     := $(B)/results
NET   ?= pre
BENCH := $(TCLSH) flow/bench.tcl
CORNERS := tt ss ff
NMC   ?= 40
SEED  ?= 1
JOBS  ?= $(shell nproc 2>/dev/null || echo 2)
# make runs JOBS jobs at once (the cores this process may use) unless -j is given: make -j is safe (one make
# builds everything, and every step names what it reads)
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(JOBS)
endif
# (the version-2 amplifier, cells/nsrsa2, is no stage's cell: only the v2 stage reads it)
CELLNETS := $(filter-out cells/nsrsa2/%,$(wildcard cells/*/*.spice))
# extra corners: skew fs/sf (1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C), ff_hot (ff, 1.32 V, 125 C)
XCORNERS := fs sf ss_cold ff_hot
# the extracted bitline loads are shared by the schematic and the extracted runs: made by the top make,
# before any sub-make, so that two makes never rebuild them at once
BLCAPS := $(foreach c,$(CORNERS) tt_lv tt_hv $(XCORNERS),$(B)/results_post/bitcell_blcap_$(c).txt)
# a result depends on the bench runner, the corner and protocol table and on the netlists it ran:
# the schematics, or (NET=post) the extractions of the cells laid out in this run
# and on the kit's model files every run names as inputs (present ones: a missing kit stops the runner with one line)
KITDEPS := $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/*.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi)
FLOWDEPS := flow/bench.tcl flow/ngspice.tcl flow/netlist_lib.tcl flow/common.tcl $(KITDEPS)
LAYOUT_CELLS := $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*_layout.tcl)))
NETDEPS = $(NETDEPS_$(NET))

.PHONY: build-step release mc-rows xcorners xcorners-sim xcorners-mc mc-spec post-sim pattern-post array-layout all help check-tools hand sim mc mc-access mc500 faults check test plots clean drc lvs pex post pattern pattern-full views summary threshold-reports main-short
.DELETE_ON_ERROR:
# results other results are made from (the extracted bitline load, the no-step netlists) are kept
.PRECIOUS: $(B)/results_post/bitcell_blcap_%.txt build/array16/tile_bl.txt $(B)/results/nostep_%.spice $(B)/results_post/nostep_%.spice
.SECONDEXPANSION:

# the main job: every step is a prerequisite (no recipe line of its own, no error ignored: a step that fails
# stops make with its message); one make builds everything, so make -j is safe. make test's build step runs
# TEST_TARGETS; every other step of the main job (MAIN_ONLY) has a short form short-<step> that make test runs
# (make main-short, tests/run.tcl), and tests/mainjob_check.tcl fails on a step of the main job that has none
MAIN_TARGETS = check-tools hand sim mc mc-access pattern pattern-post faults plots drc lvs pex reports post xcorners \
  threshold-reports latch-compare views held summary v2
all: $(MAIN_TARGETS) ## main job: analysis, benches, MC, layouts signed off, post-layout, faults, reports, views -> reports/summary.txt

help: ## list the targets
	@grep -E '^[a-z0-9-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 14

check-tools: ## stop with one clear line if a tool, PDK_ROOT or the kit is missing
	@$(TCLSH) flow/check_tools.tcl

hand: $$(NODES) ## hand analysis (ngspice operating points at tt/ss/ff) -> build/hand/, analysis/hand_report.md
	$(TCLSH) analysis/hand.tcl

# the extracted bitline load (the schematic runs read it too)
build/array16/tile_bl.txt: build/array16/pex.done build/bitcell/pex.done flow/tile_blcap.tcl
	$(TCLSH) flow/tile_blcap.tcl build/array16/array16_pex.spice $@
$(B)/results_post/bitcell_blcap_%.txt: benches/bitcell_blcap.cir build/array16/tile_bl.txt build/bitcell/pex.done $(FLOWDEPS)
	$(BENCH) bitcell_blcap $* -netlist build/bitcell/bitcell_pex.spice -param cwire=@build/array16/tile_bl.txt -param cnb=@build/array16/tile_bl.txt \
	  -param cper=@build/array16/tile_bl.txt -param cnbper=@build/array16/tile_bl.txt -out $@

# ---- the benches of one stage: pre (the schematics, build/results) and post (the extractions of the cells
# laid out in this run, build/results_post). One set of rules, written out for both stages by $(eval), so that
# a single make builds both and make -j never runs two makes on one file (no sub-make builds results).
# $(1) = the stage's result folder, $(2) = the stage (pre|post). In a stage's recipe the bitline load is always
# the extracted one: build/results_post/bitcell_blcap_<corner>.txt (for the schematic runs too).
NETDEPS_pre  = $(CELLNETS) $(FLOWDEPS)
NETDEPS_post = $(foreach c,$(LAYOUT_CELLS),build/$(c)/pex.done) $(FLOWDEPS)
DIR_pre  := $(B)/results
# the -netlist argument of a stage's benches: pre / post, or the v2 stage's list of files (below); NETPLUS_<stage>
# the same with a file the stage wrote after it (a bounce supply), AMP_<stage> the amplifier's netlist alone
NETARG_pre := pre
NETARG_post := post
NETPLUS_pre := pre+
NETPLUS_post := post+
AMP_pre := cells/nsrsa/nsrsa.spice
AMP_post := build/nsrsa/nsrsa_pex.spice
DIR_post := $(B)/results_post
# the extracted column load of corner $* as bench parameters
BLCAP = $(B)/results_post/bitcell_blcap_$*.txt
BLLOAD = -param cbl=@$(BLCAP) -param clk=@$(BLCAP) -param icell=@$(BLCAP)
# the MC of the column benches: 50 ps largest step (figures within 0.25 mV of 20 ps), 6 halvings of the
# +-12 mV fine search (0.38 mV): 2.2x faster than 20 ps / 7 halvings, per-sample figures within 0.35 mV
MC_FAST = -param tstep=50e-12 -param nfine=6
# the no-flip margin: the column read of a 1 (cycle A) with 126 leaking cells of the worst data, the
# neighbouring BLB falling full rail through the extracted coupling, a frozen 6-sigma offset and
# 1-sigma band-limited BL noise sized from .noise; the figure is the smallest extra discharge that flips
# ($(1) = the stage's result folder, which holds its nsrsa_noise result)
noflip_dist = -param cnbl=@$(BLCAP) -param nbfr=1 -param nleak=126 \
  -param in_rms_uv=@$(1)/nsrsa_noise_$*.txt -param off_sig=6 -param nrms_sig=1
noflip_args = -param cycles=1 $(call noflip_dist,$(1)) -param lo0=-0.4
# QB's hold (column_qbvalid, one read of 1 watched 60 ns) under the no-flip row's disturbances (noflip_dist): 126
# leaking cells, the neighbouring BLB falling full rail through the extracted coupling (and staying down), the frozen
# 6-sigma offset, 1-sigma band-limited BL noise over the whole watch; with them the rule replays the droop
# amplifier's supply once (bnc=1, bounce_once)
qbvalid_args = $(call noflip_dist,$(1)) -param t_watch=60e-9
define stage_rules
$(1)/nsrsa_threshold_%.txt: benches/nsrsa_threshold.cir $$(NETDEPS_$(2))
	$$(BENCH) nsrsa_threshold $$* -netlist $$(NETARG_$(2)) -out $$@
# the spec's threshold rows: the column read (BL floating behind the real precharge, load from the extracted tile)
$(1)/column_threshold_%.txt: benches/column_threshold.cir $(B)/results_post/bitcell_blcap_%.txt $$(NETDEPS_$(2))
	$$(BENCH) column_threshold $$* $$(BLLOAD) -netlist $$(NETARG_$(2)) -out $$@
# the bitline load -30 % / +30 % (information, tt): column_threshold_cbl0.7_tt, column_threshold_cbl1.3_tt
$(1)/column_threshold_cbl%_tt.txt: benches/column_threshold.cir $(B)/results_post/bitcell_blcap_tt.txt $$(NETDEPS_$(2))
	$$(BENCH) column_threshold tt $$(foreach k,cbl clk icell,-param $$(k)=@$(B)/results_post/bitcell_blcap_tt.txt) -param cblx=$$* -tag cbl$$* -netlist $$(NETARG_$(2)) -out $$@
$(1)/column_noflip_%.txt: benches/column_threshold.cir $(B)/results_post/bitcell_blcap_%.txt $(1)/nsrsa_noise_%.txt $$(NETDEPS_$(2))
	$$(BENCH) column_threshold $$* $$(BLLOAD) $$(call noflip_args,$(1)) -tag noflip -netlist $$(NETARG_$(2)) -out $$@
# the reset switches' polarity: threshold with the offset step disabled (CK on VSS: flow/no_step.tcl)
$(1)/nsrsa_polarity_%.txt: benches/nsrsa_polarity.cir flow/no_step.tcl $$(NETDEPS_$(2))
	$$(TCLSH) flow/no_step.tcl $$(AMP_$(2)) $(1)/nostep_$$*.spice
	$$(BENCH) nsrsa_polarity $$* -netlist $(1)/nostep_$$*.spice -out $$@
$(1)/nsrsa_power_%.txt: benches/nsrsa_power.cir $$(NETDEPS_$(2))
	$$(BENCH) nsrsa_power $$* -netlist $$(NETARG_$(2)) -out $$@
$(1)/nsrsa_noise_%.txt: benches/nsrsa_noise.cir $$(NETDEPS_$(2))
	$$(BENCH) nsrsa_noise $$* -netlist $$(NETARG_$(2)) -out $$@
$(1)/nsrsa_noflip_%.txt: benches/nsrsa_noflip.cir $(1)/nsrsa_noise_%.txt $$(NETDEPS_$(2))
	$$(BENCH) nsrsa_noflip $$* -param in_rms_uv=@$(1)/nsrsa_noise_$$*.txt -param nmarg=6 -netlist $$(NETARG_$(2)) -out $$@
$(1)/nsrsa_noflip_mc_%.txt: benches/nsrsa_noflip.cir $(1)/nsrsa_noise_%.txt $$(NETDEPS_$(2))
	$$(BENCH) nsrsa_noflip $$* -mismatch 1 -param nmc=$$(NMC) -param seed=$$(SEED) -tag mc \
	  -param in_rms_uv=@$(1)/nsrsa_noise_$$*.txt -param nmarg=6 -netlist $$(NETARG_$(2)) -out $$@
$(1)/nsrsa_mc_%.txt: benches/nsrsa_threshold.cir $$(NETDEPS_$(2))
	$$(BENCH) nsrsa_threshold $$* -mismatch 1 -param nmc=$$(NMC) -param seed=$$(SEED) -tag mc -netlist $$(NETARG_$(2)) -out $$@
# the amplifier's time budget node by node (issue 49, the hand report): one read of a 0, QB loaded as used
$(1)/nsrsa_nodes_%.txt: benches/nsrsa_nodes.cir $(B)/results_post/bitcell_blcap_%.txt $$(NETDEPS_$(2))
	$$(BENCH) nsrsa_nodes $$* -param cbl=@$$(BLCAP) -param clk=@$$(BLCAP) -netlist $$(NETARG_$(2)) -out $$@
$(1)/op_%.txt: benches/op_corners.cir $$(NETDEPS_$(2))
	$$(BENCH) op_corners $$* -netlist $$(NETARG_$(2)) -out $$@
# bitcell and column benches
$(foreach b,column_read column_read_nldm pin_caps bitcell_butterfly bitcell_ncurve bitcell_retention,
$(1)/$(b)_%.txt: benches/$(b).cir $$(NETDEPS_$(2))
	$$(BENCH) $(b) $$* -netlist $$(NETARG_$(2)) -out $$@
)
$(1)/bitcell_snm_mc_%.txt: benches/bitcell_snm_mc.cir $$(NETDEPS_$(2))
	$$(BENCH) bitcell_snm_mc $$* -mismatch 1 -param nmc=$$(NMC) -param seed=$$(SEED) -tag mc -netlist $$(NETARG_$(2)) -out $$@
$(1)/column_read_mc_%.txt: benches/column_read.cir $$(NETDEPS_$(2))
	$$(BENCH) column_read $$* -mismatch 1 -param nmc=$$(NMC) -param seed=$$(SEED) -tag mc -netlist $$(NETARG_$(2)) -out $$@

SIM_$(2) := $(foreach c,$(CORNERS),$(1)/column_threshold_$(c).txt $(1)/nsrsa_threshold_$(c).txt $(1)/nsrsa_power_$(c).txt \
                 $(1)/nsrsa_noise_$(c).txt $(1)/column_noflip_$(c).txt $(1)/nsrsa_polarity_$(c).txt $(if $(filter pre,$(2)),$(1)/op_$(c).txt)) \
               $(1)/column_threshold_tt_lv.txt $(1)/column_threshold_tt_hv.txt \
               $(foreach c,$(CORNERS),$(1)/column_read_$(c).txt $(1)/column_read_nldm_$(c).txt $(1)/pin_caps_$(c).txt \
                 $(1)/bitcell_butterfly_$(c).txt \
                 $(1)/bitcell_ncurve_$(c).txt $(1)/bitcell_retention_$(c).txt) \
               $(1)/column_threshold_cbl0.7_tt.txt $(1)/column_threshold_cbl1.3_tt.txt
MC_SPEC_$(2)    := $(foreach c,$(CORNERS),$(1)/column_threshold_mc_$(c).txt $(1)/column_noflip_mc_$(c).txt)
MC_RESULTS_$(2) := $$(MC_SPEC_$(2)) $(1)/bitcell_snm_mc_tt.txt
MC_INFO_$(2)    := $(foreach c,$(CORNERS),$(1)/column_read_mc_$(c).txt)
# extra corners: skew fs/sf (1.20 V, 27 C) under the typical rows, ss_cold (ss, 1.08 V, -40 C) under the ss
# rows, ff_hot (ff, 1.32 V, 125 C) under the ff rows (spec/check.tcl -cols)
XC_SIM_$(2) := $(foreach c,$(XCORNERS),$(foreach b,column_threshold nsrsa_polarity nsrsa_threshold nsrsa_power nsrsa_noise column_noflip \
            column_read bitcell_butterfly bitcell_ncurve bitcell_retention,$(1)/$(b)_$(c).txt))
XC_MC_$(2)  := $(foreach c,$(XCORNERS),$(1)/column_threshold_mc_$(c).txt $(1)/column_noflip_mc_$(c).txt)
endef
$(eval $(call stage_rules,$(DIR_pre),pre))
$(eval $(call stage_rules,$(DIR_post),post))

# ---- the read as the column is used (issue 21): the tile's supply bounce, the loaded and driven read, QB held
# until it is sampled, the reset power over mismatch.
# The drawn wires' resistance (the tile's VDD/VSS straps and amplifier rails, the bitcell's BL and WL), measured
# on the GDS with the kit's sheet and via resistances, one file per corner (flow/rails.tcl writes them all).
# (the keys the bounce bench reads: obra::rails_keys in flow/common.tcl)
RAILS_KEYS := $(shell echo 'source flow/common.tcl; puts $$obra::rails_keys' | $(TCLSH))
# the bounce bench's inputs at corner $*: the extracted bitline load and the drawn wires (nominal and Monte Carlo rules)
BOUNCE_ARGS = -param cbl=@$(BLCAP) -param clk=@$(BLCAP) $(foreach k,$(RAILS_KEYS),-param $(k)=@build/array16/rails_$*.txt)
build/array16/rails.done: build/array16/array16.gds build/bitcell/bitcell.gds flow/rails.tcl flow/rails.py flow/common.tcl
	$(TCLSH) flow/rails.tcl build/array16 && touch $@ && touch build/array16/rails_*.txt
build/array16/rails_%.txt: build/array16/rails.done
	@test -f $@
.PRECIOUS: build/array16/rails_%.txt $(B)/results/bounce_sup_%.spice $(B)/results_post/bounce_sup_%.spice \
  $(B)/results/bounce_once_%.spice $(B)/results_post/bounce_once_%.spice $(B)/results/bounce_supup_%.spice $(B)/results_post/bounce_supup_%.spice
# the decoupling the chip sets beside the macro (obra::environ e_cdec, e_rdec): a ring of the kit's decap cells, its
# capacitance and series resistance per corner (tests/use.tcl holds the stated values against them)
$(DIR_pre)/decap_ring_%.txt: benches/decap_ring.cir $(FLOWDEPS)
	$(BENCH) decap_ring $* -netlist pre -out $@
DECAP := $(foreach c,$(CORNERS) ss_cold ff_hot,$(DIR_pre)/decap_ring_$(c).txt)
define use_rules
# sixteen columns on the tile's supply network (column_bounce): the bounce at each amplifier and WL-to-QB as used
# (nominal: both data patterns; column_bounce_mc: BOUNCE_DRAWS draws of sixteen columns over mismatch, the read of a 0)
$(1)/column_bounce_%.txt: benches/column_bounce.cir build/array16/rails_%.txt $(B)/results_post/bitcell_blcap_%.txt $$(NETDEPS_$(2))
	$$(BENCH) column_bounce $$* $$(BOUNCE_ARGS) -netlist $$(NETARG_$(2)) -out $$@
# the supply of the amplifier with the worst droop (bounce_sup, -sign dn) and of the one with the largest overshoot
# (bounce_supup, -sign up), each replayed by the threshold and no-flip benches (bnc=1): each sign for the rows it hurts
$(1)/bounce_sup_%.spice: $(1)/column_bounce_%.txt flow/bounce_replay.tcl flow/common.tcl
	$$(TCLSH) flow/bounce_replay.tcl -sign dn $$< $$@
$(1)/bounce_supup_%.spice: $(1)/column_bounce_%.txt flow/bounce_replay.tcl flow/common.tcl
	$$(TCLSH) flow/bounce_replay.tcl -sign up $$< $$@
$(1)/column_threshold_bncup_%.txt: benches/column_threshold.cir $(1)/bounce_supup_%.spice $(B)/results_post/bitcell_blcap_%.txt $$(NETDEPS_$(2))
	$$(BENCH) column_threshold $$* $$(BLLOAD) -param bnc=1 -tag bncup -netlist $$(NETPLUS_$(2))$(1)/bounce_supup_$$*.spice -out $$@
$(1)/column_noflip_bncup_%.txt: benches/column_threshold.cir $(1)/bounce_supup_%.spice $(B)/results_post/bitcell_blcap_%.txt $(1)/nsrsa_noise_%.txt $$(NETDEPS_$(2))
	$$(BENCH) column_threshold $$* $$(BLLOAD) $$(call noflip_args,$(1)) -param bnc=1 -tag noflipbncup \
	  -netlist $$(NETPLUS_$(2))$(1)/bounce_supup_$$*.spice -out $$@
$(1)/column_threshold_bnc_%.txt: benches/column_threshold.cir $(1)/bounce_sup_%.spice $(B)/results_post/bitcell_blcap_%.txt $$(NETDEPS_$(2))
	$$(BENCH) column_threshold $$* $$(BLLOAD) -param bnc=1 -tag bnc -netlist $$(NETPLUS_$(2))$(1)/bounce_sup_$$*.spice -out $$@
$(1)/column_noflip_bnc_%.txt: benches/column_threshold.cir $(1)/bounce_sup_%.spice $(B)/results_post/bitcell_blcap_%.txt $(1)/nsrsa_noise_%.txt $$(NETDEPS_$(2))
	$$(BENCH) column_threshold $$* $$(BLLOAD) $$(call noflip_args,$(1)) -param bnc=1 -tag noflipbnc \
	  -netlist $$(NETPLUS_$(2))$(1)/bounce_sup_$$*.spice -out $$@
# the droop amplifier's supply replayed once (one read from the cycle start, its last value held to the end of
# the watch): column_qbvalid's supply (bnc=1)
$(1)/bounce_once_%.spice: $(1)/column_bounce_%.txt flow/bounce_replay.tcl flow/common.tcl
	$$(TCLSH) flow/bounce_replay.tcl -sign dn -once $$< $$@
# QB of a read of 1 held low until the next reset (e_tqv after WL), 126 cells leaking, watched for 60 ns, under the
# no-flip row's disturbances and the supply bounce (qbvalid_args, bounce_once)
$(1)/column_qbvalid_%.txt: benches/column_qbvalid.cir $(1)/bounce_once_%.spice $(B)/results_post/bitcell_blcap_%.txt $(1)/nsrsa_noise_%.txt $$(NETDEPS_$(2))
	$$(BENCH) column_qbvalid $$* $$(BLLOAD) $$(call qbvalid_args,$(1)) -param bnc=1 -netlist $$(NETPLUS_$(2))$(1)/bounce_once_$$*.spice -out $$@
# the reset power over the 40-sample MC (mean + 3 sigma)
$(1)/nsrsa_power_mc_%.txt: benches/nsrsa_power.cir $$(NETDEPS_$(2))
	$$(BENCH) nsrsa_power $$* -mismatch 1 -param nmc=$$(NMC) -param seed=$$(SEED) -tag mc -netlist $$(NETARG_$(2)) -out $$@
USE_SIM_$(2) := $(if $(filter pre,$(2)),$(DECAP)) $(foreach c,$(CORNERS),$(1)/column_bounce_$(c).txt $(1)/column_threshold_bnc_$(c).txt \
  $(1)/column_noflip_bnc_$(c).txt $(1)/column_threshold_bncup_$(c).txt $(1)/column_noflip_bncup_$(c).txt \
  $(1)/nsrsa_power_mc_$(c).txt) $(foreach c,ss_cold ff_hot,$(1)/column_qbvalid_$(c).txt)
USE_MC_$(2)  := $(foreach c,ss_cold ff_hot,$(1)/column_qbvalid_mc_$(c).txt) $(foreach c,$(CORNERS),$(1)/column_bounce_mc_$(c).txt)
USE_XC_$(2)  := $(foreach c,$(XCORNERS),$(1)/column_bounce_$(c).txt $(1)/column_threshold_bnc_$(c).txt \
  $(1)/column_noflip_bnc_$(c).txt $(1)/column_threshold_bncup_$(c).txt $(1)/column_noflip_bncup_$(c).txt \
  $(1)/nsrsa_power_mc_$(c).txt $(1)/column_bounce_mc_$(c).txt)
endef
$(eval $(call use_rules,$(DIR_pre),pre))
$(eval $(call use_rules,$(DIR_post),post))

# sim, mc, ... build the stage NET names (pre; NET=post: the extractions), post-sim and post both stages
R := $(DIR_$(NET))
sim: $(SIM_$(NET)) $(USE_SIM_$(NET)) ## nominal benches at tt, ss, ff (and tt at 1.08/1.32 V)
mc-rows: $(MC_RESULTS_$(NET)) $(USE_MC_$(NET)) ## the 40-sample MC of the spec rows and the read SNM (make test: the MC rows held, make held; mc adds the access-time MC)
mc-spec: $(MC_SPEC_$(NET)) ## the 40-sample MC spec rows only (threshold sigma, no-flip), tt/ss/ff
mc: $(MC_RESULTS_$(NET)) $(MC_INFO_$(NET)) ## 40-sample fixed-seed MC: threshold, no-flip, read SNM (tt), access times (info)
xcorners-sim: $(XC_SIM_$(NET)) ## nominal benches at the extra corners fs, sf, ss_cold, ff_hot
xcorners-mc: $(XC_MC_$(NET)) ## 40-sample MC rows at the extra corners
XCOLS    := fs sf ss_cold:ss ff_hot:ff

mc-access: reports/access_3sigma.txt ## 40-sample 3-sigma access times, NSR-SA vs latch SA (information)
reports/access_3sigma.txt: $(MC_INFO_pre) flow/access_report.tcl
	$(TCLSH) flow/access_report.tcl $(DIR_pre) $@

# 500 samples per corner as 10 chunks of 50, chunk k with fixed seed k (parallel under -j): the column
# read after a write (column_threshold, the spec's bench, MC settings as the 40-sample rows)
MC500_CHUNKS := 1 2 3 4 5 6 7 8 9 10
$(B)/mc500/column_threshold_mc_%.txt: benches/column_threshold.cir $(BLCAPS) $(NETDEPS)
	$(BENCH) column_threshold $(word 1,$(subst _, ,$*)) $(foreach k,cbl clk icell,-param $(k)=@$(B)/results_post/bitcell_blcap_$(word 1,$(subst _, ,$*)).txt) \
	  -param cycles=1 $(MC_FAST) -mismatch 1 -param nmc=50 \
	  -param seed=$(word 2,$(subst _, ,$*)) -tag mc500_$(word 2,$(subst _, ,$*)) -netlist $(NET) -out $@
mc500: $(foreach c,$(CORNERS),$(foreach k,$(MC500_CHUNKS),$(B)/mc500/column_threshold_mc_$(c)_$(k).txt)) ## 500-sample threshold MC (column read) -> reports/nsrsa_mc500.txt, build/plots/
	$(TCLSH) flow/mc_report.tcl $(B)/mc500 reports/nsrsa_mc500.txt


# ---- 16x16 array: transistor-level write/read pattern ------------------------------------
cells/array16/array16.spice: cells/array16/gen_array16.tcl
	$(TCLSH) $<
benches/array_pattern.cir: benches/gen_array_pattern.tcl
	$(TCLSH) $<
# generated and committed: make test's build step never writes them (make -o: taken as they are);
# tests/run.tcl holds them against what their generators write under build/tests
GENERATED := cells/array16/array16.spice benches/array_pattern.cir
$(DIR_pre)/array_pattern_%.txt: benches/array_pattern.cir cells/array16/array16.spice $(NETDEPS_pre)
	$(BENCH) array_pattern $* -netlist pre -out $@
$(B)/pattern_full/array_pattern_%.txt: benches/array_pattern.cir cells/array16/array16.spice $(NETDEPS)
	$(BENCH) array_pattern $* -param short=0 -tag full -netlist $(NET) -out $@
pattern: $(foreach c,$(CORNERS),$(DIR_pre)/array_pattern_$(c).txt) ## checkerboard + inverse on the corner words (rows 0, 15), tt/ss/ff
	@grep -H -E '^(errors|bits_read)' $^
$(DIR_post)/array_pattern_%.txt: benches/array_pattern.cir build/array16/pex.done $(NETDEPS_post)
	$(BENCH) array_pattern $* -netlist post -out $@
PATTERN_POST ?= $(CORNERS)
pattern-post: $(foreach c,$(PATTERN_POST),$(DIR_post)/array_pattern_$(c).txt) ## corner-word pattern on the extracted (C-only) tile, tt/ss/ff (make test: ss, the slowest)
	@grep -H -E '^(errors|bits_read|t_wl_qb_max_ps)' $^
pattern-full: $(foreach c,$(CORNERS),$(B)/pattern_full/array_pattern_$(c).txt) ## all 256 bits, tt/ss/ff
	@grep -H -E '^(errors|bits_read)' $^

# the generated views and what their writers read: LEF <- build/<cell>/<cell>.mag (pex); Liberty <- build/results_post
# column_read, column_read_nldm, pin_caps, nsrsa_power, column_char, column_leak, nsrsa_arc (lib-char),
# build/<cell>/area.txt (pex); datasheet <- spec/check.tcl -stage all over build/results and build/results_post
# (sim and mc-spec, schematic and extracted; pex) and the reports make commits (written first: reports,
# threshold-reports, xcorners, mc-access, latch-compare); symbols <- the subckt lines. views/array16.v and
# views/blackbox/ are written by hand. VIEWS=DIR writes them under DIR instead.
VIEWS ?= views
VIEW_INPUTS = pex $(BLCAPS) $(RBLCAPS) $(SIM_pre) $(MC_SPEC_pre) $(SIM_post) $(MC_SPEC_post) $(C8_SIM_pre) $(C8_MC_pre) \
  $(C8_SIM_post) $(C8_MC_post) lib-char
VIEW_WRITERS = flow/lef.tcl flow/liberty.tcl flow/symbol.tcl flow/datasheet.tcl cells/nsrsa2/nsrsa2.spice
# write_views OUT: every view writer into OUT
write_views = $(TCLSH) flow/lef.tcl -out $(1)/lef $(LAYOUT_CELLS) && $(TCLSH) flow/liberty.tcl -out $(1)/lib && \
  $(TCLSH) flow/symbol.tcl -out $(1)/sym && $(TCLSH) flow/datasheet.tcl -out $(1)/datasheet.md
views: $$(VIEW_INPUTS) reports threshold-reports reports/spec_pre_post.txt reports/spec_xcorners.txt reports/access_3sigma.txt reports/latch_vs_nsrsa.txt reports/spec_nsrsa2.txt ## LEF, Liberty, xschem symbols, datasheet -> views/ (VIEWS=DIR: elsewhere), after the results and reports they read
	$(call write_views,$(VIEWS))

PLOT_INPUTS = $(foreach c,$(CORNERS),$(DIR_pre)/bitcell_butterfly_$(c).txt $(DIR_pre)/bitcell_ncurve_$(c).txt) flow/plots.tcl flow/plot.tcl
plots: $(PLOT_INPUTS) $(B)/plots/array16.png ## butterfly and N-curve PNGs, array16 layout render -> build/plots/
	$(TCLSH) flow/plots.tcl -results $(DIR_pre) -out $(B)/plots
$(B)/plots/array16.png: build/array16/array16.gds flow/render_gds.py
	mkdir -p $(dir $@) && klayout -zz -r flow/render_gds.py -rd gds=$< -rd out=$@

# ---- layout: DRC, LVS, extraction of every cell that has a layout script ------------------
LAYOUT := $(TCLSH) flow/layout.tcl
# the layout flow's scripts: flow/layout.tcl and what it sources and runs (flow/freeze.tcl names the same list as
# the sources of every layout and extraction, and refuses one older than any of them)
LAYOUT_FLOW := flow/layout.tcl flow/magic_lib.tcl flow/signoff_lib.tcl flow/boundary_lib.tcl flow/lef_lib.tcl flow/boundary.py
build/%.gds:
	$(LAYOUT) gds $(notdir $*)
$(foreach c,$(LAYOUT_CELLS),$(eval build/$(c)/$(c).gds: cells/$(c)/$(c)_layout.tcl $(LAYOUT_FLOW)))
# the array is tiled from the leaf layouts; its DRC runs the deck WITH density on a kit-filled copy
LEAF_CELLS := $(filter-out array16,$(LAYOUT_CELLS))
# cells that drc/lvs/pex cover: all of them, in make and in make test (the array tile's sign-off ~1m50 and
# its planted faults on 2 cores; the corner-word pattern on the extraction, ~5 min a corner, is held: make held)
# corners of the corner-word pattern on the extracted tile in make test (CI budget; make pattern-post: all)
TEST_PATTERN_POST ?= ss
build/array16/array16.gds: $(foreach c,$(LEAF_CELLS),build/$(c)/$(c).gds)
build/array16/drc.txt: flow/fill_frame.py
build/array16/lvs.txt: $(foreach c,$(LEAF_CELLS),cells/$(c)/$(c).spice)
# the check scripts remove the old report first, then write the new one and exit 1 on a finding (the
# report is judged by tests/run.tcl, flow/layout_report.tcl and the not-met list); exit 2 = the check could
# not run (a tool missing or crashing, an output its parser cannot read): no report, and the step fails
build/%/drc.txt: build/%/$$*.gds flow/layout.tcl flow/signoff_lib.tcl
	$(LAYOUT) drc $* || { test $$? -eq 1 && test -f $@; }
build/%/lvs.txt: build/%/$$*.gds cells/%/$$*.spice views/lef/%.lef flow/layout.tcl flow/signoff_lib.tcl flow/lef_lib.tcl
	$(LAYOUT) lvs $* || { test $$? -eq 1 && test -f $@; }
build/%/area.txt: build/%/$$*.gds
	$(LAYOUT) area $*
build/%/pex.done: build/%/$$*.gds $(LAYOUT_FLOW)
	$(LAYOUT) pex $* && touch $@

drc: $(foreach c,$(LAYOUT_CELLS),build/$(c)/drc.txt) ## KLayout full deck (--no_density; array16 with density, filled) + Magic drc(full) per cell -> build/reports/drc.txt (make reports: reports/drc.txt)
	$(TCLSH) flow/layout_report.tcl drc -out $(B)/reports/drc.txt $(LAYOUT_CELLS)
lvs: $(foreach c,$(LAYOUT_CELLS),build/$(c)/lvs.txt) ## netgen + KLayout deep LVS per cell -> build/reports/lvs.txt (make reports: reports/lvs.txt)
	$(TCLSH) flow/layout_report.tcl lvs -out $(B)/reports/lvs.txt $(LAYOUT_CELLS)
pex: $(foreach c,$(LAYOUT_CELLS),build/$(c)/pex.done build/$(c)/area.txt) ## Magic RC extraction (array16: C only) -> build/<cell>/<cell>_pex.spice; areas -> build/reports/areas.txt
	$(TCLSH) flow/layout_report.tcl area -out $(B)/reports/areas.txt $(LAYOUT_CELLS)
array-layout: build/array16/drc.txt build/array16/lvs.txt build/array16/pex.done ## 16x16 array tile: gds, DRC (density on a filled copy), LVS, C extraction
	@grep -h -v '^#' build/array16/drc.txt build/array16/lvs.txt
# the spec check pre | post side by side (every row; the 40-sample MC rows) -> reports/spec_pre_post.txt
SPEC_INPUTS = pex $(foreach c,$(LAYOUT_CELLS),build/$(c)/area.txt) $(BLCAPS) $(RBLCAPS) $(SIM_pre) $(MC_SPEC_pre) $(SIM_post) $(MC_SPEC_post) \
  $(C8_SIM_pre) $(C8_MC_pre) $(C8_SIM_post) $(C8_MC_post) $(USE_SIM_pre) $(USE_MC_pre) $(USE_SIM_post) $(USE_MC_post) \
  spec/check.tcl spec/table.tcl spec/notmet.tcl
post: reports/spec_pre_post.txt $(MC_RESULTS_post) $(MC_INFO_post) ## every bench on the extracted netlists -> build/results_post, spec check pre|post side by side -> reports/spec_pre_post.txt
reports/spec_pre_post.txt: $$(SPEC_INPUTS)
	$(TCLSH) spec/check.tcl -results $(DIR_pre) -post $(DIR_post) -stage all -title "pre / post-layout" -out $@

post-sim: pex $(BLCAPS) $(SIM_post) $(MC_SPEC_post) $(XC_SIM_post) $(USE_SIM_post) $(USE_MC_post) ## nominal benches (also at the extra corners) and the 40-sample MC spec rows on the extracted netlists -> build/results_post (CI: the MC held, make held)

check: ## hold the measured figures against spec/table.tcl
	$(TCLSH) spec/check.tcl -results $(R) -out $(B)/spec_pre.txt

# the planted faults read what make test's build step makes; the log build/faults.txt (make fails when a fault
# is missed, after writing it)
faults: $$(TEST_TARGETS) ## plant each fault in build/faults and show its check fails -> build/faults.txt
	$(TCLSH) faults/run.tcl > $(B)/faults.txt.tmp; rc=$$?; mv $(B)/faults.txt.tmp $(B)/faults.txt; cat $(B)/faults.txt; exit $$rc

# the build step of make test: its exit status (not tail's) goes to build/build_step.rc, which
# tests/run.tcl holds (a failing sub-make fails make test)
TEST_TARGETS = check-tools sim mc-rows xcorners-sim pattern pattern-post drc lvs pex post-sim
build-step: ## the build part of make test (status -> build/build_step.rc, log build/build_step.log)
	@mkdir -p $(B); rm -f $(B)/build_step.rc; set -o pipefail; \
	$(MAKE) -k -j$(JOBS) --no-print-directory $(addprefix -o ,$(GENERATED)) HOLD=1 PATTERN_POST="$(TEST_PATTERN_POST)" \
	  $(TEST_TARGETS) 2>&1 | tee $(B)/build_step.log | tail -n 40; echo $$? > $(B)/build_step.rc

test: ## CI short form: ends with "N passed, M failed"
	@$(MAKE) --no-print-directory build-step
	OBRA_PATTERN_POST="$(TEST_PATTERN_POST)" OBRA_JOBS=$(JOBS) $(TCLSH) tests/run.tcl

# the list of what is not yet met: spec/notmet.tcl (a test plants another list in a copy of the tree)
release: ## cut a release: refused while spec/notmet.tcl lists anything not yet met (naming each), or a spec row fails
	@$(TCLSH) flow/notmet.tcl release -list spec/notmet.tcl
	$(TCLSH) spec/check.tcl -results $(R) -post $(B)/results_post -stage all -notmet spec/notmet.tcl -title release
	$(TCLSH) spec/check.tcl -results $(R) -post $(B)/results_post -committed reports/xcorners -cols "$(XCOLS)" -stage pre -notmet spec/notmet.tcl -title "release, extra corners"
	@echo "release: every spec row PASS at every corner, nothing on the not-met list"

clean: ## remove build/
	rm -rf $(B)

# the array16 views agree: pin names and directions of LEF, Liberty, Verilog, symbol = the subckt;
# yosys / verilator lint of the Verilog views; OpenSTA link by their pin names (make test runs the same)
.PHONY: views-check
views-check: ## array16 views: pins = subckt ports (LEF, Liberty, Verilog, symbol), Verilog lint, OpenSTA link
	$(TCLSH) flow/views_check.tcl pins
	$(TCLSH) flow/views_check.tcl lint
	$(TCLSH) flow/views_check.tcl link

# ---- 8T bitcell (issue 14): cells/bitcell8t, its read port and read disturb, schematic and extracted ----
# (the cell's DRC/LVS/PEX come from the per-cell rules above: LAYOUT_CELLS picks up its layout script)
B8_CORNERS := $(CORNERS) $(XCORNERS)
B8_BENCHES := bitcell8t_read bitcell8t_disturb
B8_RESULTS := $(foreach d,$(B)/results $(B)/results_post,$(foreach b,$(B8_BENCHES),$(foreach c,$(B8_CORNERS),$(d)/$(b)_$(c).txt)))
define b8_bench
$(B)/results/$(1)_%.txt: benches/$(1).cir $(CELLNETS) $(FLOWDEPS)
	$(BENCH) $(1) $$* -netlist pre -out $$@
$(B)/results_post/$(1)_%.txt: benches/$(1).cir $(foreach c,$(LAYOUT_CELLS),build/$(c)/pex.done) $(FLOWDEPS)
	$(BENCH) $(1) $$* -netlist post -out $$@
endef
$(foreach b,$(B8_BENCHES),$(eval $(call b8_bench,$(b))))
.PHONY: 8t 8t-sim
8t-sim: $(B8_RESULTS) ## 8T cell benches (read port, read disturb), tt/ss/ff and the extra corners, schematic and extracted
B8_REPORT_IN := $(B8_RESULTS) build/bitcell8t/drc.txt build/bitcell8t/lvs.txt build/bitcell8t/area.txt build/bitcell/area.txt
reports/bitcell8t.txt: $(B8_REPORT_IN) flow/bitcell8t_report.tcl
	$(TCLSH) flow/bitcell8t_report.tcl $@
8t: reports/bitcell8t.txt ## 8T bitcell: layout (DRC, LVS, PEX, area), benches pre/post at every corner -> reports/bitcell8t.txt
	@grep -E '^(bitcell|DRC|LVS|worst)' $<
# make test builds what the report is made from (nominal benches only, ~1 CPU-minute; the cell's DRC/LVS/area
# come with drc lvs pex), not the report: tests/run.tcl holds the read port, and the committed report
# against one it writes under build/
TEST_TARGETS += 8t-sim

# ---- the committed reports make test holds (it writes its own copies under build/ and fails when they differ):
# every laid-out cell
.PHONY: reports
reports: hand $(foreach c,$(LAYOUT_CELLS),build/$(c)/drc.txt build/$(c)/lvs.txt build/$(c)/pex.done build/$(c)/area.txt) $(B8_REPORT_IN) ## the committed reports make test holds: analysis/hand_report.md, reports/{drc,lvs,areas,bitcell8t}.txt
	$(TCLSH) flow/layout_report.tcl drc $(LAYOUT_CELLS)
	$(TCLSH) flow/layout_report.tcl lvs $(LAYOUT_CELLS)
	$(TCLSH) flow/layout_report.tcl area $(LAYOUT_CELLS)
	$(TCLSH) flow/bitcell8t_report.tcl reports/bitcell8t.txt

# ---- Liberty characterisation (issue 12 item 5): one column at the extracted bitline load under the column
# protocol (arcs, transitions, read/write energy) and the static power per NSR-SA state, extracted netlists;
# flow/liberty.tcl writes views/lib from them, tests/lib_check.tcl holds the views to them (~25 s per corner)
LIB_CHAR := $(foreach c,$(CORNERS),$(B)/results_post/column_char_$(c).txt $(B)/results_post/column_leak_$(c).txt $(B)/results_post/nsrsa_arc_$(c).txt) build/array16/tile_pins.txt
# the NSR-SA cell's own arc BL -> QB (BL driven by a ramp, 50 % thresholds) for nsrsa_<corner>.lib
$(B)/results_post/nsrsa_arc_%.txt: benches/nsrsa_arc.cir $(foreach c,$(LAYOUT_CELLS),build/$(c)/pex.done) $(FLOWDEPS)
	$(BENCH) nsrsa_arc $* -netlist post -out $@
# the tile's wiring capacitance per port (the top-level capacitors of the extracted tile), added to the leaf pins'
build/array16/tile_pins.txt: build/array16/pex.done flow/tile_pins.tcl
	$(TCLSH) flow/tile_pins.tcl build/array16/array16_pex.spice $@
$(B)/results_post/column_char_%.txt: benches/column_char.cir $(B)/results_post/bitcell_blcap_%.txt $(foreach c,$(LAYOUT_CELLS),build/$(c)/pex.done) $(FLOWDEPS)
	$(BENCH) column_char $* -netlist post -param cbl=@$(B)/results_post/bitcell_blcap_$*.txt -param clk=@$(B)/results_post/bitcell_blcap_$*.txt -out $@
$(B)/results_post/column_leak_%.txt: benches/column_leak.cir $(foreach c,$(LAYOUT_CELLS),build/$(c)/pex.done) $(FLOWDEPS)
	$(BENCH) column_leak $* -netlist post -out $@
.PHONY: lib-char
lib-char: $(LIB_CHAR) ## Liberty characterisation benches (column_char, column_leak) on the extracted netlists, tt/ss/ff
views: lib-char
TEST_TARGETS += lib-char
# make test regenerates the views (build/tests/views): the Liberty reads every cell's area
TEST_TARGETS += $(foreach c,$(LAYOUT_CELLS),build/$(c)/area.txt)

# ---- 8T read-port column (issue 14, item 3): the nsrsa on RBL, spec rows 8t_* -------------------------
# RBL load from the extracted 8T cell (bitcell8t_rblcap, for the schematic runs too); column8t_threshold
# (threshold after write / after read, RWL-to-QB, step margin), column8t_noflip (126 leaking cells, 6-sigma
# offset, 1-sigma noise), column8t_threshold_mc (40 samples). make: tt/ss/ff nominal and the MC at tt/ss/ff, pre
# and post (make test: the MC held, and its 8-sample short form run); make xcorners: the MC at the extra corners;
# make 8t-col -> reports/column8t.txt
RBLCAPS := $(foreach c,$(CORNERS) $(XCORNERS),$(B)/results_post/bitcell8t_rblcap_$(c).txt)
.PRECIOUS: $(B)/results_post/bitcell8t_rblcap_%.txt
$(B)/results_post/bitcell8t_rblcap_%.txt: benches/bitcell8t_rblcap.cir build/bitcell8t/pex.done $(FLOWDEPS)
	$(BENCH) bitcell8t_rblcap $* -netlist build/bitcell8t/bitcell8t_pex.spice -out $@
C8_CAP = $(B)/results_post/bitcell8t_rblcap_$*.txt
C8_LOAD = -param cbl=@$(C8_CAP) -param cblw=@$(C8_CAP) -param crb_bl=@$(C8_CAP) -param crb_blb=@$(C8_CAP) -param icell=@$(C8_CAP)
# $(1) = the stage's result folder (its nsrsa_noise result)
c8_noflip = -param cycles=1 -param nleak=126 -param in_rms_uv=@$(1)/nsrsa_noise_$*.txt -param off_sig=6 -param nrms_sig=1 -param lo0=-0.4
define c8_rules
$(1)/column8t_threshold_%.txt: benches/column8t_threshold.cir $(B)/results_post/bitcell8t_rblcap_%.txt $$(NETDEPS_$(2))
	$$(BENCH) column8t_threshold $$* $$(C8_LOAD) -netlist $$(NETARG_$(2)) -out $$@
$(1)/column8t_noflip_%.txt: benches/column8t_threshold.cir $(B)/results_post/bitcell8t_rblcap_%.txt $(1)/nsrsa_noise_%.txt $$(NETDEPS_$(2))
	$$(BENCH) column8t_threshold $$* $$(C8_LOAD) $$(call c8_noflip,$(1)) -tag noflip -netlist $$(NETARG_$(2)) -out $$@
C8_SIM_$(2)     := $(foreach c,$(CORNERS),$(1)/column8t_threshold_$(c).txt $(1)/column8t_noflip_$(c).txt)
C8_MC_$(2)      := $(foreach c,$(CORNERS),$(1)/column8t_threshold_mc_$(c).txt)
C8_XC_SIM_$(2)  := $(foreach c,$(XCORNERS),$(1)/column8t_threshold_$(c).txt $(1)/column8t_noflip_$(c).txt)
# the 8t MC rows are set at tt, ss and ff: make xcorners holds them at fs, sf, ss_cold and ff_hot
C8_XC_MC_$(2)   := $(foreach c,$(XCORNERS),$(1)/column8t_threshold_mc_$(c).txt)
endef
$(eval $(call c8_rules,$(DIR_pre),pre))
$(eval $(call c8_rules,$(DIR_post),post))
sim: $(C8_SIM_$(NET))
mc-rows mc-spec mc: $(C8_MC_$(NET))
post-sim: $(RBLCAPS) $(C8_SIM_post) $(C8_MC_post)
.PHONY: 8t-col
8t-col: pex $(RBLCAPS) $(foreach s,pre post,$(C8_SIM_$(s)) $(C8_MC_$(s)) $(C8_XC_SIM_$(s)) $(C8_XC_MC_$(s))) flow/column8t_report.tcl ## 8T column (nsrsa on RBL): rows 8t_* pre/post at tt/ss/ff and the extra corners, MC at tt/ss/ff/fs/sf -> reports/column8t.txt
	$(TCLSH) flow/column8t_report.tcl reports/column8t.txt

# ---- extra corners: the MC rows and the 8T rows at fs, sf, ss_cold, ff_hot (what make test does not run for time)
# make xcorners commits them to reports/xcorners/ (flow/freeze.tcl: each names the sources it was made from, with
# their md5), and make test's extra-corner check reads them there (spec/check.tcl -committed), refusing any whose
# sources changed since. The spec check of the extra corners reads the committed copies as make test does
# -> reports/spec_xcorners.txt
XC_COMMITTED = $(foreach s,pre post,$(XC_MC_$(s)) $(C8_XC_SIM_$(s)) $(C8_XC_MC_$(s)) $(USE_XC_$(s))) $(V2_XC)
XC_CHECK_INPUTS = pex $(BLCAPS) $(RBLCAPS) $(foreach s,pre post,$(XC_SIM_$(s)) $(SIM_$(s))) spec/check.tcl spec/table.tcl spec/notmet.tcl
xcorners: reports/spec_xcorners.txt ## extra corners: benches and MC before and after extraction -> reports/xcorners/ (the rows make test does not run), held against the rows of their base corner -> reports/spec_xcorners.txt
.PHONY: xcorners-freeze
xcorners-freeze: $(XC_COMMITTED) flow/freeze.tcl
	$(TCLSH) flow/freeze.tcl reports/xcorners $(XC_COMMITTED)
reports/spec_xcorners.txt: xcorners-freeze $(XC_CHECK_INPUTS)
	$(TCLSH) spec/check.tcl -results $(DIR_pre) -post $(DIR_post) -committed reports/xcorners -cols "$(XCOLS)" -stage pre -title "extra corners, pre / post-layout" -out $@

# ---- a fair conventional SA (issue 13 item 4): the latch SA strobed by a real timing circuit ----------
# cells/sastrobe (a delay chain from WL, devices with mismatch), the latch's input offset MC
# (benches/latchsa_offset.cir), the column read strobed by sastrobe (benches/column_strobe.cir: the
# weakest cell nominal, and the 40-sample MC of both amplifiers), the weakest cell's read current against
# the read-current MC (benches/bitcell_iread.cir) -> reports/latch_vs_nsrsa.txt (information only).
# Netlists: pre = the schematics; post = the extractions, sastrobe's schematic while it has no layout.
LS_CELLS := nsrsa bitcell precharge wdrv latchsa
LS_STROBE_POST := $(if $(wildcard cells/sastrobe/sastrobe_layout.tcl),build/sastrobe/sastrobe_pex.spice,cells/sastrobe/sastrobe.spice)
comma := ,
empty :=
space := $(empty) $(empty)
LS_NET_pre  := $(subst $(space),$(comma),$(foreach c,$(LS_CELLS),cells/$(c)/$(c).spice) cells/sastrobe/sastrobe.spice)
LS_NET_post := $(subst $(space),$(comma),$(foreach c,$(LS_CELLS),build/$(c)/$(c)_pex.spice) $(LS_STROBE_POST))
LS_DEP_pre  := $(foreach c,$(LS_CELLS),cells/$(c)/$(c).spice) cells/sastrobe/sastrobe.spice $(FLOWDEPS)
LS_DEP_post := $(foreach c,$(LS_CELLS),build/$(c)/pex.done) $(LS_STROBE_POST) $(FLOWDEPS)
# the offset bench needs the latch alone
LS_ONET_pre  := cells/latchsa/latchsa.spice
LS_ONET_post := build/latchsa/latchsa_pex.spice
LS_ODEP_pre  := cells/latchsa/latchsa.spice $(FLOWDEPS)
LS_ODEP_post := build/latchsa/pex.done $(FLOWDEPS)
LS_CORNERS  := tt ss ff ss_cold ff_hot fs sf
LS_MC_CORNERS := tt ss ff ss_cold
# the timing margin the strobe must carry, as a fraction of its delay: 3 sigma of the strobe's own
# variation (<= 5 %, measured in the MC) + 10 % tracking between the chain and the column not covered by
# the corners (local supply droop and temperature between the strobe and the array)
LS_TMARG := 0.15
LS_ARGS = -param nsae_other=7 -param tmarg_f=$(LS_TMARG) -param tsae=0.5n -param tsp=0.2n
define ls_rules
# the weakest cell, nominal devices elsewhere, real strobe: the sizing check
$(1)/column_strobe_weak_%.txt: benches/column_strobe.cir $(1)/latchsa_offset_mc_%.txt $(B)/results_post/bitcell_blcap_%.txt $$(LS_DEP_$(2))
	$$(BENCH) column_strobe $$* -param cbl=@$(B)/results_post/bitcell_blcap_$$*.txt -param clk=@$(B)/results_post/bitcell_blcap_$$*.txt -param off_3s_mv=@$(1)/latchsa_offset_mc_$$*.txt \
	  -param wk=4 -param ideal=0 $$(LS_ARGS) -tag weak$(2) -netlist $$(LS_NET_$(2)) -out $$@
# the same with the ideal strobe 0.5 ns after WL (what column_read does), for comparison
$(1)/column_strobe_ideal_%.txt: benches/column_strobe.cir $(1)/latchsa_offset_mc_%.txt $(B)/results_post/bitcell_blcap_%.txt $$(LS_DEP_$(2))
	$$(BENCH) column_strobe $$* -param cbl=@$(B)/results_post/bitcell_blcap_$$*.txt -param clk=@$(B)/results_post/bitcell_blcap_$$*.txt -param off_3s_mv=@$(1)/latchsa_offset_mc_$$*.txt \
	  -param wk=4 -param ideal=1 $$(LS_ARGS) -tag ideal$(2) -netlist $$(LS_NET_$(2)) -out $$@
endef
$(eval $(call ls_rules,$(B)/results,pre))
$(eval $(call ls_rules,$(B)/results_post,post))

# ---- the Monte Carlo benches whose 40-sample results make test holds (make held), and their short forms
# (issue 47). One set of rules for both: $(1) = the output folder, $(2) = the stage (pre|post), $(3) = the
# stage's result folder (its nsrsa_noise and latchsa_offset_mc results). The 40-sample results go to the stage's
# folder (NMC samples); the short forms to build/short/results(_post) with SHORT_MC samples of the SAME seed, so
# that they draw the held run's first SHORT_MC samples (flow/held_short.tcl holds each sample against the held
# one) and every other parameter the same. make test's build step runs them all (held-short).
define mc_rules
$(1)/column_threshold_mc_%.txt: benches/column_threshold.cir $(B)/results_post/bitcell_blcap_%.txt $$(NETDEPS_$(2))
	$$(BENCH) column_threshold $$* $$(BLLOAD) -param cycles=1 $$(MC_FAST) \
	  -mismatch 1 -param nmc=$$(NMC) -param seed=$$(SEED) -tag mc -netlist $$(NETARG_$(2)) -out $$@
$(1)/column_noflip_mc_%.txt: benches/column_threshold.cir $(B)/results_post/bitcell_blcap_%.txt $(3)/nsrsa_noise_%.txt $$(NETDEPS_$(2))
	$$(BENCH) column_threshold $$* $$(BLLOAD) $$(call noflip_args,$(3)) $$(MC_FAST) \
	  -mismatch 1 -param nmc=$$(NMC) -param seed=$$(SEED) -tag noflipmc -netlist $$(NETARG_$(2)) -out $$@
$(1)/column8t_threshold_mc_%.txt: benches/column8t_threshold.cir $(B)/results_post/bitcell8t_rblcap_%.txt $$(NETDEPS_$(2))
	$$(BENCH) column8t_threshold $$* $$(C8_LOAD) -param cycles=1 $$(MC_FAST) -mismatch 1 -param nmc=$$(NMC) -param seed=$$(SEED) -tag mc -netlist $$(NETARG_$(2)) -out $$@
$(1)/column_qbvalid_mc_%.txt: benches/column_qbvalid.cir $(3)/bounce_once_%.spice $(B)/results_post/bitcell_blcap_%.txt $(3)/nsrsa_noise_%.txt $$(NETDEPS_$(2))
	$$(BENCH) column_qbvalid $$* $$(BLLOAD) $$(call qbvalid_args,$(3)) -param bnc=1 -mismatch 1 -param nmc=$$(NMC) -param seed=$$(SEED) -tag mc \
	  -netlist $$(NETPLUS_$(2))$(3)/bounce_once_$$*.spice -out $$@
# sixteen columns as used over mismatch: BOUNCE_DRAWS draws (make: 3, 48 columns; the short form the first draw)
$(1)/column_bounce_mc_%.txt: benches/column_bounce.cir build/array16/rails_%.txt $(B)/results_post/bitcell_blcap_%.txt $$(NETDEPS_$(2))
	$$(BENCH) column_bounce $$* $$(BOUNCE_ARGS) -mismatch 1 -param nmc=$$(BOUNCE_DRAWS) -param seed=$$(SEED) -tag mc -netlist $$(NETARG_$(2)) -out $$@
$(1)/latchsa_offset_mc_%.txt: benches/latchsa_offset.cir $$(LS_ODEP_$(2))
	$$(BENCH) latchsa_offset $$* -mismatch 1 -param nmc=$$(NMC) -param seed=$$(SEED) -tag mc$(2) -netlist $$(LS_ONET_$(2)) -out $$@
# the MC of both amplifiers on the plain cell (mismatch everywhere: cell, NSR-SA, latch, strobe), the latch's
# strobe sized from the stage's 40-sample latch offset
$(1)/column_strobe_mc_%.txt: benches/column_strobe.cir $(3)/latchsa_offset_mc_%.txt $(B)/results_post/bitcell_blcap_%.txt $$(LS_DEP_$(2))
	$$(BENCH) column_strobe $$* -param cbl=@$(B)/results_post/bitcell_blcap_$$*.txt -param clk=@$(B)/results_post/bitcell_blcap_$$*.txt -param off_3s_mv=@$(3)/latchsa_offset_mc_$$*.txt \
	  -param wk=0 -param ideal=0 $$(LS_ARGS) -mismatch 1 -param nmc=$$(NMC) -param seed=$$(SEED) -tag mc$(2) -netlist $$(LS_NET_$(2)) -out $$@
endef
SH := $(B)/short
# samples of a short form: the first SHORT_MC of the held run's NMC (same seed) for the benches of the spec's Monte
# Carlo rows (6T threshold and no-flip, 8T threshold, QB's hold), SHORT_MC_INFO for the others (the latch offset and
# the two-amplifier MC, information; the second simulation's MC)
SHORT_MC ?= 8
SHORT_MC_INFO ?= 4
# draws of sixteen columns in the WL-to-QB Monte Carlo (column_bounce_mc): make 3 (48 columns), its short form 1
BOUNCE_DRAWS ?= 3
$(eval $(call mc_rules,$(DIR_pre),pre,$(DIR_pre)))
$(eval $(call mc_rules,$(DIR_post),post,$(DIR_post)))
$(eval $(call mc_rules,$(SH)/results,pre,$(DIR_pre)))
$(eval $(call mc_rules,$(SH)/results_post,post,$(DIR_post)))
# (private: the count is the short form's alone, never passed on to a prerequisite it makes; the longer stem wins)
$(SH)/%: private NMC = $(SHORT_MC)
$(SH)/results/latchsa_offset_mc_%: private NMC = $(SHORT_MC_INFO)
$(SH)/results_post/latchsa_offset_mc_%: private NMC = $(SHORT_MC_INFO)
$(SH)/results_post/column_strobe_mc_%: private NMC = $(SHORT_MC_INFO)
$(SH)/results/column_bounce_mc_%: private BOUNCE_DRAWS = 1
$(SH)/results_post/column_bounce_mc_%: private BOUNCE_DRAWS = 1

# the node-by-node budget the hand report reads (analysis/hand.tcl): today's extracted amplifier and version 2, ss and ss_cold
NODES = $(foreach d,$(DIR_post) $(DIR_v2),$(foreach c,ss ss_cold,$(d)/nsrsa_nodes_$(c).txt))
# (make test's build step makes them: tests/run.tcl runs the hand analysis on them)
TEST_TARGETS += $(NODES)
# ---- the amplifier, version 2 (issue 49): cells/nsrsa2, a schematic without layout yet, among the extracted other
# cells, its own wiring estimated from today's extraction (flow/wire_est.tcl: every C line of build/nsrsa/nsrsa_pex.spice
# between the same nets). The estimate names its subcircuit nsrsa, so every column bench runs it unchanged; the
# stage's results go to build/results_v2, every spec row of the amplifier at the seven corners (the supply rows at
# tt_lv/tt_hv, QB's hold at ss_cold/ff_hot) -> reports/spec_nsrsa2.txt (flow/v2_report.tcl: the spec check, the not-met
# list's v2 entries, and the issue's targets). Today's cells/nsrsa stays the column's signed-off amplifier.
V2_OTHERS := bitcell bitcell8t precharge rblpre wdrv latchsa
V2_EST := build/nsrsa2/nsrsa2_est.spice
DIR_v2 := $(B)/results_v2
NETARG_v2 = $(subst $(space),$(comma),$(foreach c,$(V2_OTHERS),build/$(c)/$(c)_pex.spice) $(V2_EST))
NETPLUS_v2 = $(NETARG_v2),
AMP_v2 := $(V2_EST)
NETDEPS_v2 = $(foreach c,$(V2_OTHERS),build/$(c)/pex.done) $(V2_EST) $(FLOWDEPS)
$(V2_EST): cells/nsrsa2/nsrsa2.spice build/nsrsa/pex.done flow/wire_est.tcl flow/common.tcl flow/netlist_lib.tcl
	$(TCLSH) flow/wire_est.tcl cells/nsrsa2/nsrsa2.spice nsrsa2 build/nsrsa/nsrsa_pex.spice $@
$(eval $(call stage_rules,$(DIR_v2),v2))
$(eval $(call use_rules,$(DIR_v2),v2))
$(eval $(call c8_rules,$(DIR_v2),v2))
$(eval $(call mc_rules,$(DIR_v2),v2,$(DIR_v2)))
$(eval $(call mc_rules,$(SH)/results_v2,v2,$(DIR_v2)))
$(SH)/results_v2/column_bounce_mc_%: private BOUNCE_DRAWS = 1
# the v2 stage's short forms draw the held run's first SHORT_MC_V2 samples (make test's budget)
SHORT_MC_V2 ?= 4
$(SH)/results_v2/%: private NMC = $(SHORT_MC_V2)
.PRECIOUS: $(DIR_v2)/bounce_sup_%.spice $(DIR_v2)/bounce_supup_%.spice $(DIR_v2)/bounce_once_%.spice $(DIR_v2)/nostep_%.spice
V2_CORNERS := $(CORNERS) $(XCORNERS)
# make test simulates (v2-ci): at the seven corners the threshold, no-flip, polarity, reset power and its 40-sample MC
# and noise; the 8T column at tt, ss, ff; the supply rows (tt_lv, tt_hv); QB's hold (ss_cold, ff_hot, under its bounce); the tile's
# bounce and its replays at ss (the WL-to-QB row's corner)
V2_CI := $(foreach c,$(V2_CORNERS),$(foreach b,column_threshold nsrsa_power nsrsa_power_mc nsrsa_noise column_noflip nsrsa_polarity \
    ,$(DIR_v2)/$(b)_$(c).txt)) $(foreach c,$(CORNERS),$(DIR_v2)/column8t_threshold_$(c).txt $(DIR_v2)/column8t_noflip_$(c).txt) \
  $(foreach c,tt_lv tt_hv,$(DIR_v2)/column_threshold_$(c).txt) \
  $(foreach c,ss_cold ff_hot,$(DIR_v2)/column_qbvalid_$(c).txt) \
  $(foreach b,column_bounce column_threshold_bnc column_noflip_bnc column_threshold_bncup column_noflip_bncup,$(DIR_v2)/$(b)_ss.txt)
# make held: the 40-sample MC at tt, ss, ff (QB's hold at ss_cold, ff_hot), each with its short form in make test
V2_HELD := $(foreach c,$(CORNERS),$(foreach b,column_threshold_mc column_noflip_mc column8t_threshold_mc column_bounce_mc,$(DIR_v2)/$(b)_$(c).txt)) \
  $(foreach c,ss_cold ff_hot,$(DIR_v2)/column_qbvalid_mc_$(c).txt)
# make xcorners (committed to reports/xcorners, read by make test's v2 report as the extra corners' are): the MC and
# the 8T column at fs, sf, ss_cold, ff_hot, and the bounce with its replays at the six corners but ss
V2_XC := $(foreach c,$(XCORNERS),$(foreach b,column_threshold_mc column_noflip_mc column8t_threshold_mc column_bounce_mc \
    column8t_threshold column8t_noflip,$(DIR_v2)/$(b)_$(c).txt)) \
  $(foreach c,$(filter-out ss,$(V2_CORNERS)),$(foreach b,column_bounce column_threshold_bnc column_noflip_bnc column_threshold_bncup column_noflip_bncup,$(DIR_v2)/$(b)_$(c).txt))
V2_ALL = $(V2_CI) $(V2_HELD) $(V2_XC)
# the rows the report holds: every row of the amplifier's (stage pre) but the bitcell's read SNM
V2_ROWS = $(shell $(TCLSH) flow/v2_report.tcl -rows)
.PHONY: v2 v2-sim
v2-sim: $(V2_ALL) ## the version-2 amplifier (cells/nsrsa2, wiring estimated): every row's bench at the seven corners -> build/results_v2
v2: reports/spec_nsrsa2.txt ## the version-2 amplifier's rows at the seven corners, against the spec's limits and the issue's targets -> reports/spec_nsrsa2.txt
reports/spec_nsrsa2.txt: $(V2_ALL) build/results_post/column_threshold_fs.txt $(foreach c,$(V2_CORNERS),build/results_post/column_threshold_$(c).txt) flow/v2_report.tcl spec/check.tcl spec/table.tcl spec/notmet.tcl
	$(TCLSH) flow/v2_report.tcl -results $(DIR_v2) -out $@
.PHONY: v2-ci
v2-ci: $(V2_CI) $(V2_HELD) ## the version-2 amplifier's benches make test simulates (the rest: held and committed, with short forms of the held)
TEST_TARGETS += v2-ci
$(DIR_pre)/bitcell_iread_%.txt: benches/bitcell_iread.cir cells/bitcell/bitcell.spice $(FLOWDEPS)
	$(BENCH) bitcell_iread $* -param wk=4 -netlist cells/bitcell/bitcell.spice -out $@
$(DIR_pre)/bitcell_iread_mc_%.txt: benches/bitcell_iread.cir cells/bitcell/bitcell.spice $(FLOWDEPS)
	$(BENCH) bitcell_iread $* -param wk=4 -mismatch 1 -param nmc=400 -param seed=$(SEED) -tag mc -netlist cells/bitcell/bitcell.spice -out $@
LS_REPORT_IN := $(foreach c,$(LS_CORNERS),$(foreach d,$(B)/results $(B)/results_post,$(d)/column_strobe_weak_$(c).txt $(d)/column_strobe_ideal_$(c).txt $(d)/latchsa_offset_mc_$(c).txt)) \
  $(foreach c,$(LS_MC_CORNERS),$(B)/results_post/column_strobe_mc_$(c).txt) \
  $(foreach c,ss ss_cold,$(DIR_pre)/bitcell_iread_$(c).txt $(DIR_pre)/bitcell_iread_mc_$(c).txt) \
  $(foreach c,$(LS_MC_CORNERS),$(B)/results_post/column_threshold_$(c).txt)
.PHONY: latch-strobe latch-compare
latch-strobe: $(B)/results_post/latchsa_offset_mc_ss.txt $(B)/results_post/column_strobe_weak_ss.txt ## latch SA with its real strobe at ss, extracted cells: offset MC, the weakest cell's differential (make test)
reports/latch_vs_nsrsa.txt: $(LS_REPORT_IN) flow/latch_report.tcl
	$(TCLSH) flow/latch_report.tcl $@
latch-compare: reports/latch_vs_nsrsa.txt ## NSR-SA vs latch SA with a real strobe (sastrobe): offsets, sizing, 40-sample MC extracted -> reports/latch_vs_nsrsa.txt (information)
	@cat $<
# make test: the ss sizing check on the extracted cells (latch offset MC at ss ~95 CPU-s, the weakest cell's
# column read ~25 s; the planted fault latch_strobe_short another ~25 s)
TEST_TARGETS += latch-strobe

# ---- helper H1 (issue 20): the second measurement of the spec figures, benches/xcheck_fig_*.cir, held by
# tests/xcheck_figures.tcl. Protocol times as the Liberty checks state them (views/lib/array16_<c>.lib: RST
# and WL min_pulse_width_high p_rst/p_wl, RSTB and PCB setup_rising to WL p_rw/p_pw) and the spec's WL-to-QB
# limit (p_acc); tests/xcheck_figures.tcl holds these values against the Liberty and the spec. The threshold
# deck runs cycle A alone (full=0: thr_w_mv only) at tt_lv/tt_hv.
XC_CORNERS_xcheck_fig_thr := tt ss ff tt_lv tt_hv ss_cold ff_hot fs sf
XC_ARGS_xcheck_fig_thr = -param p_rst=10e-9 -param p_rw=1.3e-9 -param p_pw=0.1e-9 -param p_wl=2e-9 -param p_acc=2e-9 -param nhalf=9 -param wmax=640e-12 -param tstep=20e-12 -param full=$(if $(filter tt_lv tt_hv,$*),0,1)
XC_ARGS_xcheck_fig_pol := -param nhalf=9 -param dvmax=0.1
XC_ARGS_xcheck_fig_snm := -param step=0.001
XC_CORNERS_xcheck_fig_mcol := tt

# the Liberty entries' second simulation (issue 20, tests/xcheck_liberty.tcl): the protocol times and the table grid
# are read from the Liberty file of the corner; tqw (the read energy's cycle window) and tsae (the strobe time of the
# SAE -> Q table) are not in it
XC_ARGS_xcheck_lib_tile = $(shell $(TCLSH) tests/xcheck_liberty.tcl -params views/lib $* tile) -param tqw=5n -param tsae=0.5n -param tsp=0.2n
XC_ARGS_xcheck_lib_col = $(shell $(TCLSH) tests/xcheck_liberty.tcl -params views/lib $* col) -param tsae=0.5n -param tsp=0.2n \
  $(shell $(TCLSH) tests/xcheck_liberty.tcl -qwire build/array16/array16_pex.spice)
XC_ARGS_xcheck_lib_checks = $(shell $(TCLSH) tests/xcheck_liberty.tcl -params views/lib $* checks)
XC_ARGS_xcheck_lib_nsrsa = $(shell $(TCLSH) tests/xcheck_liberty.tcl -params views/lib $* nsrsa)
XC_DEPS_xcheck_lib_tile = views/lib/array16_$*.lib
XC_DEPS_xcheck_lib_col = views/lib/array16_$*.lib
XC_DEPS_xcheck_lib_checks = views/lib/array16_$*.lib
XC_DEPS_xcheck_lib_nsrsa = views/lib/array16_$*.lib views/lib/nsrsa_$*.lib

# -- issue 20, the Monte Carlo rows and the 8T column's rows (tests/xcheck_mc.tcl): the datasheet's column
# protocol as -param (views/datasheet.md: p_rst 10 ns, p_rw 1.3 ns, p_pw 0.1 ns, p_acc 2 ns, p_wl 2 ns; the
# test holds them equal to flow/common.tcl's), seed 20 (the project's MC runs seed 1), 40 samples at tt/ss/ff
# (6T) and tt (8T): 60-85 CPU-s each; the 8T nominal deck 11 CPU-s a corner; all seven about 320 CPU-s
XC_ARGS_xcheck_8t_col = -param p_rst=10.0e-9 -param p_rw=1.3e-9 -param p_pw=0.1e-9 -param p_acc=2.0e-9 -param p_wl=2.0e-9 \
  -param nfull=11 -param tmax=50e-12
XC_ARGS_xcheck_mc_col6t = -param p_rst=10.0e-9 -param p_rw=1.3e-9 -param p_pw=0.1e-9 -param p_acc=2.0e-9 -param p_wl=2.0e-9 \
  -mismatch 1 -param nmc=40 -param seed=20 -param w0=150e-12 -param amax=1.8 -param nfull=9 -param nfine=5 -param arel=0.06 -param tmax=50e-12
XC_ARGS_xcheck_mc_col8t = $(XC_ARGS_xcheck_mc_col6t)
XC_CORNERS_xcheck_mc_col8t = tt

# ---- the second, independent bench family (issue 20): benches/xcheck_*.cir, run by flow/xcheck.tcl (its own
# runner: corners from spec/table.tcl, nothing shared with flow/bench.tcl) on the extracted cells, tt/ss/ff;
# tests/xcheck_figures.tcl and tests/xcheck_liberty.tcl hold every spec figure and every Liberty entry type
# against them. A deck's extra arguments: XC_ARGS_<deck>; its corners: XC_CORNERS_<deck>; more inputs: XC_DEPS_<deck>
XC := $(B)/xcheck
XC_CORNERS := tt ss ff
XC_DECKS := $(patsubst benches/%.cir,%,$(wildcard benches/xcheck_*.cir))
# The short form of a deck whose result make test holds (issue 47): the same arguments and then XC_SHORT_<deck>
# (fewer samples of the same seed, or the deck's short stimulus), under build/short/xcheck
XC_SHORT_xcheck_mc_col6t = -param nmc=$(SHORT_MC_INFO)
XC_SHORT_xcheck_mc_col8t = -param nmc=$(SHORT_MC_INFO)
XC_SHORT_xcheck_lib_pins := -param short=1
XC_SHORT_xcheck_lib_tile := -param short=1
define xc_rule
$(XC)/$(1)_%.txt: benches/$(1).cir flow/xcheck.tcl spec/table.tcl $(foreach c,$(LAYOUT_CELLS),build/$(c)/pex.done) $(KITDEPS) $$$$(XC_DEPS_$(1))
	$(TCLSH) flow/xcheck.tcl benches/$(1).cir $$* $$(XC_ARGS_$(1)) -out $$@
$(if $(XC_SHORT_$(1)),$(SH)/xcheck/$(1)_%.txt: benches/$(1).cir flow/xcheck.tcl spec/table.tcl $(foreach c,$(LAYOUT_CELLS),build/$(c)/pex.done) $(KITDEPS) $$$$(XC_DEPS_$(1))
	$(TCLSH) flow/xcheck.tcl benches/$(1).cir $$* $$(XC_ARGS_$(1)) $$(XC_SHORT_$(1)) -tag short -out $$@)
endef
$(foreach d,$(XC_DECKS),$(eval $(call xc_rule,$(d))))
XC_RESULTS = $(foreach d,$(XC_DECKS),$(foreach c,$(or $(XC_CORNERS_$(d)),$(XC_CORNERS)),$(XC)/$(d)_$(c).txt))
.PHONY: xcheck
xcheck: $$(XC_RESULTS) ## the independent benches (benches/xcheck_*.cir) on the extracted cells, tt/ss/ff -> build/xcheck/
TEST_TARGETS += xcheck


# ---- the reports the main job commits, beside the ones above (reports, xcorners, post, mc-access, latch-compare)
THR_CORNERS := $(CORNERS) $(XCORNERS)
thr_inputs = $(foreach c,$(THR_CORNERS),$(1)/column_threshold_$(c).txt $(1)/nsrsa_threshold_$(c).txt) \
  $(1)/column_threshold_cbl0.7_tt.txt $(1)/column_threshold_cbl1.3_tt.txt flow/threshold_report.tcl
threshold-reports: reports/threshold.txt reports/threshold_post.txt ## the column threshold beside the amplifier alone, schematic and extracted, every corner -> reports/threshold{,_post}.txt
reports/threshold.txt: $(call thr_inputs,$(DIR_pre))
	$(TCLSH) flow/threshold_report.tcl $(DIR_pre) $@ "$(THR_CORNERS)"
reports/threshold_post.txt: $(call thr_inputs,$(DIR_post))
	$(TCLSH) flow/threshold_report.tcl $(DIR_post) $@ "$(THR_CORNERS)"
# the summary: the spec checks, the MC rows, sign-off, the threshold and access reports, the planted faults
# (flow/summary.tcl reads them from the folder given; every one must be there)
SUMMARY_MC = $(foreach s,pre post,$(foreach c,$(CORNERS),$(DIR_$(s))/column_threshold_mc_$(c).txt))
summary: reports/spec_pre_post.txt reports/spec_xcorners.txt reports threshold-reports reports/access_3sigma.txt faults $(SUMMARY_MC) flow/summary.tcl ## reports/summary.txt from the reports above and build/faults.txt
	$(TCLSH) flow/summary.tcl -reports reports -faults $(B)/faults.txt -out reports/summary.txt

# ---- make test runs every step of the main job that its build step does not (MAIN_ONLY), each in a short form
# short-<step> on the results the build step made or on a subset it builds here, writing under build/tests/main
# only (the committed reports are held against these copies by tests/run.tcl); each leaves short-<step>.ok.
# make test-main-short runs them all with -j, as the build step's make (same variables)
SHORT := $(B)/tests/main
MAIN_ONLY = $(filter-out $(TEST_TARGETS),$(MAIN_TARGETS))
SHORT_NMC ?= 4
ok = @touch $(SHORT)/$@.ok
main-short: $$(addprefix short-,$$(MAIN_ONLY)) ## the short form of every main-job step make test's build step does not run (make test)
test-main-short: ## make test: main-short with -j after the build step, its status -> build/tests/main.rc, log build/tests/main.log
	@mkdir -p $(SHORT); rm -f $(B)/tests/main.rc; set -o pipefail; \
	$(MAKE) -k -j$(JOBS) --no-print-directory $(addprefix -o ,$(GENERATED)) HOLD=1 PATTERN_POST="$(TEST_PATTERN_POST)" \
	  main-short 2>&1 | tee $(B)/tests/main.log | tail -n 40; echo $$? > $(B)/tests/main.rc
print-%: ## print a make variable (the tests read MAIN_ONLY, TEST_TARGETS)
	@echo $($*)
.PHONY: test-main-short $(foreach t,$(MAIN_TARGETS),short-$(t))
short-hand: analysis/hand.tcl $$(NODES)
	@mkdir -p $(SHORT)
	$(TCLSH) analysis/hand.tcl -out $(SHORT)/hand_report.md
	$(ok)
# the access-time MC: SHORT_NMC samples per corner (make: 40)
$(SHORT)/results/column_read_mc_%.txt: benches/column_read.cir $(NETDEPS_pre)
	$(BENCH) column_read $* -mismatch 1 -param nmc=$(SHORT_NMC) -param seed=$(SEED) -tag mcshort -netlist pre -out $@
short-mc: $(foreach c,$(CORNERS),$(SHORT)/results/column_read_mc_$(c).txt)
	$(ok)
short-mc-access: short-mc flow/access_report.tcl
	$(TCLSH) flow/access_report.tcl $(SHORT)/results $(SHORT)/access_3sigma.txt
	$(ok)
short-pattern-post: $(foreach c,$(TEST_PATTERN_POST),$(DIR_post)/array_pattern_$(c).txt)
	@mkdir -p $(SHORT)
	$(ok)
# the faults log (tests/run.tcl judges it and its status)
short-faults: $$(TEST_TARGETS)
	@mkdir -p $(SHORT)
	$(TCLSH) faults/run.tcl > $(SHORT)/faults.txt.tmp; echo $$? > $(SHORT)/faults.rc; mv $(SHORT)/faults.txt.tmp $(SHORT)/faults.txt
	$(ok)
short-plots: $(PLOT_INPUTS) $(SHORT)/plots/array16.png
	$(TCLSH) flow/plots.tcl -results $(DIR_pre) -out $(SHORT)/plots
	$(ok)
$(SHORT)/plots/array16.png: build/array16/array16.gds flow/render_gds.py
	mkdir -p $(dir $@) && klayout -zz -r flow/render_gds.py -rd gds=$< -rd out=$@
short-reports: $(foreach c,$(LAYOUT_CELLS),build/$(c)/drc.txt build/$(c)/lvs.txt build/$(c)/pex.done build/$(c)/area.txt) $(B8_REPORT_IN) flow/layout_report.tcl flow/bitcell8t_report.tcl
	@mkdir -p $(SHORT)
	$(TCLSH) flow/layout_report.tcl drc -out $(SHORT)/drc.txt $(LAYOUT_CELLS)
	$(TCLSH) flow/layout_report.tcl lvs -out $(SHORT)/lvs.txt $(LAYOUT_CELLS)
	$(TCLSH) flow/layout_report.tcl area -out $(SHORT)/areas.txt $(LAYOUT_CELLS)
	$(TCLSH) flow/bitcell8t_report.tcl $(SHORT)/bitcell8t.txt
	$(ok)
short-post: $$(SPEC_INPUTS)
	@mkdir -p $(SHORT)
	$(TCLSH) spec/check.tcl -results $(DIR_pre) -post $(DIR_post) -stage all -title "pre / post-layout" -out $(SHORT)/spec_pre_post.txt
	$(ok)
# the freeze of a subset the build step made (the fs column reads), and the extra-corner check as make writes it
short-xcorners: $(DIR_pre)/column_threshold_fs.txt $(DIR_post)/column_threshold_fs.txt flow/freeze.tcl $(XC_CHECK_INPUTS)
	@mkdir -p $(SHORT)
	$(TCLSH) flow/freeze.tcl $(SHORT)/xcorners $(DIR_pre)/column_threshold_fs.txt $(DIR_post)/column_threshold_fs.txt
	$(TCLSH) spec/check.tcl -results $(DIR_pre) -post $(DIR_post) -committed reports/xcorners -cols "$(XCOLS)" -stage pre -title "extra corners, pre / post-layout" -out $(SHORT)/spec_xcorners.txt
	$(ok)
short-threshold-reports: $(call thr_inputs,$(DIR_pre)) $(call thr_inputs,$(DIR_post))
	@mkdir -p $(SHORT)
	$(TCLSH) flow/threshold_report.tcl $(DIR_pre) $(SHORT)/threshold.txt "$(THR_CORNERS)"
	$(TCLSH) flow/threshold_report.tcl $(DIR_post) $(SHORT)/threshold_post.txt "$(THR_CORNERS)"
	$(ok)
# the latch comparison at ss alone (make: every corner)
LS_SHORT_IN := $(foreach d,$(B)/results $(B)/results_post,$(d)/column_strobe_weak_ss.txt $(d)/column_strobe_ideal_ss.txt $(d)/latchsa_offset_mc_ss.txt) \
  $(B)/results_post/column_strobe_mc_ss.txt $(DIR_pre)/bitcell_iread_ss.txt $(DIR_pre)/bitcell_iread_mc_ss.txt $(B)/results_post/column_threshold_ss.txt
short-latch-compare: $(LS_SHORT_IN) flow/latch_report.tcl
	@mkdir -p $(SHORT)
	$(TCLSH) flow/latch_report.tcl $(SHORT)/latch_vs_nsrsa.txt -corners ss -mccorners ss -ireadcorners ss
	$(ok)
short-views: $$(VIEW_INPUTS) $(VIEW_WRITERS)
	@mkdir -p $(SHORT)
	$(call write_views,$(SHORT)/views)
	$(ok)
# the version-2 amplifier's report on the results the build step made (v2-ci, the held MC copies) and the committed
# extra corners (reports/xcorners), as tests/run.tcl's v2 test runs it
short-v2: $(V2_CI) $$(filter $(DIR_v2)/%,$$(HELD)) flow/v2_report.tcl spec/check.tcl spec/table.tcl spec/notmet.tcl
	@mkdir -p $(SHORT)
	$(TCLSH) flow/v2_report.tcl -results $(DIR_v2) -committed reports/xcorners -out $(SHORT)/spec_nsrsa2.txt
	$(ok)
short-summary: short-post short-xcorners short-reports short-threshold-reports short-mc-access short-faults $(SUMMARY_MC) flow/summary.tcl
	$(TCLSH) flow/summary.tcl -reports $(SHORT) -faults $(SHORT)/faults.txt -out $(SHORT)/summary.txt
	$(ok)

# ---- results make test holds (make held): the runs its budget on two cores cannot take (make test ~45 min
# there): the 40-sample MC of the spec rows before and after extraction (6T and 8T at tt/ss/ff), the MC of QB's
# hold at ss_cold/ff_hot, the latch offset MC and the two-amplifier MC at ss (latch-strobe, latch-compare's short
# form), the array pattern on the schematic at tt/ss/ff (the extracted tile's at ss runs in make test) and the long
# second simulations (the MC and the Liberty pins and tile benches, tt/ss/ff). make runs them all and commits them
# to reports/held/ (flow/freeze.tcl -by held: each names the sources it was made from, with their md5, and carries
# its Monte Carlo samples); make test's build step (HOLD=1) copies them into build/ (flow/hold.tcl) instead of
# running their benches, and stops with one line on a held result whose sources changed since (run make held and
# commit reports/held). Everything else make test runs, and each held result also runs there in a short form
# (HELD_SHORT, below).
HELD = $(MC_SPEC_pre) $(MC_SPEC_post) $(C8_MC_pre) $(C8_MC_post) $(USE_MC_pre) $(USE_MC_post) \
  $(B)/results/latchsa_offset_mc_ss.txt $(B)/results_post/latchsa_offset_mc_ss.txt $(B)/results_post/column_strobe_mc_ss.txt \
  $(foreach c,$(CORNERS),$(DIR_pre)/array_pattern_$(c).txt) \
  $(foreach d,xcheck_mc_col6t xcheck_lib_pins xcheck_lib_tile,$(foreach c,$(XC_CORNERS),$(XC)/$(d)_$(c).txt)) $(XC)/xcheck_mc_col8t_tt.txt $(V2_HELD)
held_copy = $(patsubst $(B)/%,reports/held/%,$(1))
# The short form of every held result (issue 47), simulated by make test's build step: build/short/<sub>/<name>,
# the same bench, corner, netlists and parameters; a Monte Carlo result SHORT_MC (SHORT_MC_INFO) samples of the same
# seed (the held run's first ones: mc_rules), the schematic array pattern its one-word form (short=2: row 15, the checkerboard
# and its inverse), the second simulation's Liberty benches their short stimulus (XC_SHORT_<deck>). tests/held_short.tcl
# fails on a held result without one that make test simulates; flow/held_short.tcl holds each against its held result.
HELD_SHORT = $(patsubst $(B)/%,$(SH)/%,$(HELD))
$(SH)/results/array_pattern_%.txt: benches/array_pattern.cir cells/array16/array16.spice $(NETDEPS_pre)
	$(BENCH) array_pattern $* -param short=2 -tag short -netlist pre -out $@
.PHONY: held-short
held-short: $$(HELD_SHORT) ## the short form of every held result (make test's build step)
TEST_TARGETS += held-short
.PHONY: held
held: $$(HELD) flow/freeze.tcl views ## the results make test holds (MC, array pattern, long second simulations) -> reports/held/
	$(TCLSH) flow/freeze.tcl -by held reports/held $(HELD)
ifeq ($(HOLD),1)
$(foreach f,$(HELD),$(eval $(f): $(call held_copy,$(f)) flow/hold.tcl ; $$(TCLSH) flow/hold.tcl $$< $$@))
endif
# the short form: the freeze of a subset the build step ran (the tt column read, both stages)
short-held: $(DIR_pre)/column_threshold_tt.txt $(DIR_post)/column_threshold_tt.txt flow/freeze.tcl
	@mkdir -p $(SHORT)
	$(TCLSH) flow/freeze.tcl -by held $(SHORT)/held $(DIR_pre)/column_threshold_tt.txt $(DIR_post)/column_threshold_tt.txt
	$(ok)
