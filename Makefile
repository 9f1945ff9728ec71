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
CELLNETS := $(wildcard cells/*/*.spice)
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
LAYOUT_SET ?= $(LAYOUT_CELLS)
NETDEPS = $(if $(filter post,$(NET)),$(foreach c,$(LAYOUT_SET),build/$(c)/pex.done),$(CELLNETS)) $(FLOWDEPS)

.PHONY: build-step release mc-rows xcorners xcorners-sim xcorners-mc mc-spec post-sim pattern-post array-layout all help check-tools hand sim mc mc-access mc500 faults check test plots clean drc lvs pex post pattern pattern-full views
.DELETE_ON_ERROR:
# results other results are made from (the extracted bitline load, the no-step netlists) are kept
.PRECIOUS: $(B)/results_post/bitcell_blcap_%.txt build/array16/tile_bl.txt $(B)/results/nostep_%.spice $(B)/results_post/nostep_%.spice
.SECONDEXPANSION:

all: check-tools hand sim mc mc-access pattern pattern-post faults plots drc lvs pex reports ## main job: analysis, benches, MC, layouts signed off, post-layout, faults -> reports/summary.txt
	-$(MAKE) --no-print-directory post
	-$(MAKE) --no-print-directory xcorners
	-$(TCLSH) flow/threshold_report.tcl $(R) reports/threshold.txt "$(CORNERS) $(XCORNERS)"
	-$(TCLSH) flow/threshold_report.tcl $(B)/results_post reports/threshold_post.txt "$(CORNERS) $(XCORNERS)"
	-cp $(B)/spec_post.txt reports/spec_pre_post.txt
	-cp $(B)/spec_xcorners.txt reports/spec_xcorners.txt
	$(TCLSH) flow/summary.tcl

help: ## list the targets
	@grep -E '^[a-z0-9-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 14

check-tools: ## stop with one clear line if a tool, PDK_ROOT or the kit is missing
	@$(TCLSH) flow/check_tools.tcl

hand: ## hand analysis (ngspice operating points at tt/ss/ff) -> build/hand/, analysis/hand_report.md
	$(TCLSH) analysis/hand.tcl

# ---- NSR-SA benches (pre-layout) -------------------------------------------
$(R)/nsrsa_threshold_%.txt: benches/nsrsa_threshold.cir $(NETDEPS)
	$(BENCH) nsrsa_threshold $* -netlist $(NET) -out $@
# the spec's threshold rows: the column read (BL floating behind the real precharge, load from the
# extracted tile: build/results_post/bitcell_blcap_<corner>.txt, for the schematic runs too)
build/array16/tile_bl.txt: build/array16/pex.done build/bitcell/pex.done flow/tile_blcap.tcl
	$(TCLSH) flow/tile_blcap.tcl build/array16/array16_pex.spice $@
$(B)/results_post/bitcell_blcap_%.txt: benches/bitcell_blcap.cir build/array16/tile_bl.txt build/bitcell/pex.done $(FLOWDEPS)
	$(BENCH) bitcell_blcap $* -netlist build/bitcell/bitcell_pex.spice -param cwire=@build/array16/tile_bl.txt -param cnb=@build/array16/tile_bl.txt \
	  -param cper=@build/array16/tile_bl.txt -param cnbper=@build/array16/tile_bl.txt -out $@
$(R)/column_threshold_%.txt: benches/column_threshold.cir $(B)/results_post/bitcell_blcap_%.txt $(NETDEPS)
	$(BENCH) column_threshold $* -param cbl=@$(B)/results_post/bitcell_blcap_$*.txt -param clk=@$(B)/results_post/bitcell_blcap_$*.txt -param icell=@$(B)/results_post/bitcell_blcap_$*.txt -netlist $(NET) -out $@
$(R)/column_threshold_mc_%.txt: benches/column_threshold.cir $(B)/results_post/bitcell_blcap_%.txt $(NETDEPS)
	$(BENCH) column_threshold $* -param cbl=@$(B)/results_post/bitcell_blcap_$*.txt -param clk=@$(B)/results_post/bitcell_blcap_$*.txt -param icell=@$(B)/results_post/bitcell_blcap_$*.txt -param cycles=1 $(MC_FAST) \
	  -mismatch 1 -param nmc=$(NMC) -param seed=$(SEED) -tag mc -netlist $(NET) -out $@
# the bitline load -30 % / +30 % (information, tt): column_threshold_cbl0.7_tt, column_threshold_cbl1.3_tt
CBL_SWEEP := $(R)/column_threshold_cbl0.7_tt.txt $(R)/column_threshold_cbl1.3_tt.txt
$(R)/column_threshold_cbl%_tt.txt: benches/column_threshold.cir $(B)/results_post/bitcell_blcap_tt.txt $(NETDEPS)
	$(BENCH) column_threshold tt -param cbl=@$(B)/results_post/bitcell_blcap_tt.txt -param clk=@$(B)/results_post/bitcell_blcap_tt.txt -param icell=@$(B)/results_post/bitcell_blcap_tt.txt -param cblx=$* -tag cbl$* -netlist $(NET) -out $@
# the MC of the column benches: 50 ps largest step (figures within 0.25 mV of 20 ps), 6 halvings of the
# +-12 mV fine search (0.38 mV): 2.2x faster than 20 ps / 7 halvings, per-sample figures within 0.35 mV
MC_FAST = -param tstep=50e-12 -param nfine=6
# the no-flip margin: the column read of a 1 (cycle A) with 126 leaking cells of the worst data, the
# neighbouring BLB falling full rail through the extracted coupling, a frozen 6-sigma offset and
# 1-sigma band-limited BL noise sized from .noise; the figure is the smallest extra discharge that flips
NOFLIP_ARGS = -param cycles=1 -param cnbl=@$(B)/results_post/bitcell_blcap_$*.txt -param nbfr=1 -param nleak=126 \
  -param in_rms_uv=@$(R)/nsrsa_noise_$*.txt -param off_sig=6 -param nrms_sig=1 -param lo0=-0.4
$(R)/column_noflip_%.txt: benches/column_threshold.cir $(B)/results_post/bitcell_blcap_%.txt $(R)/nsrsa_noise_%.txt $(NETDEPS)
	$(BENCH) column_threshold $* -param cbl=@$(B)/results_post/bitcell_blcap_$*.txt -param clk=@$(B)/results_post/bitcell_blcap_$*.txt -param icell=@$(B)/results_post/bitcell_blcap_$*.txt $(NOFLIP_ARGS) -tag noflip -netlist $(NET) -out $@
$(R)/column_noflip_mc_%.txt: benches/column_threshold.cir $(B)/results_post/bitcell_blcap_%.txt $(R)/nsrsa_noise_%.txt $(NETDEPS)
	$(BENCH) column_threshold $* -param cbl=@$(B)/results_post/bitcell_blcap_$*.txt -param clk=@$(B)/results_post/bitcell_blcap_$*.txt -param icell=@$(B)/results_post/bitcell_blcap_$*.txt $(NOFLIP_ARGS) $(MC_FAST) \
	  -mismatch 1 -param nmc=$(NMC) -param seed=$(SEED) -tag noflipmc -netlist $(NET) -out $@
# the reset switches' polarity: threshold with the offset step disabled (CK on VSS: flow/no_step.tcl)
$(R)/nsrsa_polarity_%.txt: benches/nsrsa_polarity.cir flow/no_step.tcl $(NETDEPS)
	$(TCLSH) flow/no_step.tcl $(if $(filter post,$(NET)),build/nsrsa/nsrsa_pex.spice,cells/nsrsa/nsrsa.spice) $(R)/nostep_$*.spice
	$(BENCH) nsrsa_polarity $* -netlist $(R)/nostep_$*.spice -out $@
$(R)/nsrsa_power_%.txt: benches/nsrsa_power.cir $(NETDEPS)
	$(BENCH) nsrsa_power $* -netlist $(NET) -out $@
$(R)/nsrsa_noise_%.txt: benches/nsrsa_noise.cir $(NETDEPS)
	$(BENCH) nsrsa_noise $* -netlist $(NET) -out $@
$(R)/nsrsa_noflip_%.txt: benches/nsrsa_noflip.cir $(R)/nsrsa_noise_%.txt $(NETDEPS)
	$(BENCH) nsrsa_noflip $* -param in_rms_uv=@$(R)/nsrsa_noise_$*.txt -param nmarg=6 -netlist $(NET) -out $@
$(R)/nsrsa_noflip_mc_%.txt: benches/nsrsa_noflip.cir $(R)/nsrsa_noise_%.txt $(NETDEPS)
	$(BENCH) nsrsa_noflip $* -mismatch 1 -param nmc=$(NMC) -param seed=$(SEED) -tag mc \
	  -param in_rms_uv=@$(R)/nsrsa_noise_$*.txt -param nmarg=6 -netlist $(NET) -out $@
$(R)/nsrsa_mc_%.txt: benches/nsrsa_threshold.cir $(NETDEPS)
	$(BENCH) nsrsa_threshold $* -mismatch 1 -param nmc=$(NMC) -param seed=$(SEED) -tag mc -netlist $(NET) -out $@
$(R)/op_%.txt: benches/op_corners.cir $(NETDEPS)
	$(BENCH) op_corners $* -netlist $(NET) -out $@

# ---- bitcell and column benches (pre-layout) -----------------------------------
define simple_bench
$(R)/$(1)_%.txt: benches/$(1).cir $(NETDEPS)
	$(BENCH) $(1) $$* -netlist $(NET) -out $$@
endef
$(foreach b,column_read column_read_nldm pin_caps bitcell_butterfly bitcell_ncurve bitcell_retention,$(eval $(call simple_bench,$(b))))
$(R)/bitcell_snm_mc_%.txt: benches/bitcell_snm_mc.cir $(NETDEPS)
	$(BENCH) bitcell_snm_mc $* -mismatch 1 -param nmc=$(NMC) -param seed=$(SEED) -tag mc -netlist $(NET) -out $@
$(R)/column_read_mc_%.txt: benches/column_read.cir $(NETDEPS)
	$(BENCH) column_read $* -mismatch 1 -param nmc=$(NMC) -param seed=$(SEED) -tag mc -netlist $(NET) -out $@

SIM_RESULTS := $(foreach c,$(CORNERS),$(R)/column_threshold_$(c).txt $(R)/nsrsa_threshold_$(c).txt $(R)/nsrsa_power_$(c).txt \
                 $(R)/nsrsa_noise_$(c).txt $(R)/column_noflip_$(c).txt $(R)/nsrsa_polarity_$(c).txt $(if $(filter pre,$(NET)),$(R)/op_$(c).txt)) \
               $(R)/column_threshold_tt_lv.txt $(R)/column_threshold_tt_hv.txt \
               $(foreach c,$(CORNERS),$(R)/column_read_$(c).txt $(R)/column_read_nldm_$(c).txt $(R)/pin_caps_$(c).txt \
                 $(R)/bitcell_butterfly_$(c).txt \
                 $(R)/bitcell_ncurve_$(c).txt $(R)/bitcell_retention_$(c).txt)
MC_SPEC     := $(foreach c,$(CORNERS),$(R)/column_threshold_mc_$(c).txt $(R)/column_noflip_mc_$(c).txt)
MC_RESULTS  := $(MC_SPEC) $(R)/bitcell_snm_mc_tt.txt
MC_INFO     := $(foreach c,$(CORNERS),$(R)/column_read_mc_$(c).txt)

sim: $(SIM_RESULTS) $(CBL_SWEEP) ## nominal benches at tt, ss, ff (and tt at 1.08/1.32 V)
mc-rows: $(MC_RESULTS) ## the 40-sample MC of the spec rows and the read SNM (make test; mc adds the access-time MC)
mc-spec: $(MC_SPEC) ## the 40-sample MC spec rows only (threshold sigma, no-flip), tt/ss/ff
mc: $(MC_RESULTS) $(MC_INFO) ## 40-sample fixed-seed MC: threshold, no-flip, read SNM (tt), access times (info)

# ---- extra corners: skew fs/sf (1.20 V, 27 C) under the typical rows, ss_cold (ss, 1.08 V, -40 C)
# under the ss rows, ff_hot (ff, 1.32 V, 125 C) under the ff rows (spec/check.tcl -cols) -----------
XCOLS    := fs sf ss_cold:ss ff_hot:ff
XC_SIM := $(foreach c,$(XCORNERS),$(foreach b,column_threshold nsrsa_polarity nsrsa_threshold nsrsa_power nsrsa_noise column_noflip \
            column_read bitcell_butterfly bitcell_ncurve bitcell_retention,$(R)/$(b)_$(c).txt))
XC_MC  := $(foreach c,$(XCORNERS),$(R)/column_threshold_mc_$(c).txt $(R)/column_noflip_mc_$(c).txt)
xcorners-sim: $(XC_SIM) ## nominal benches at the extra corners fs, sf, ss_cold, ff_hot
xcorners-mc: $(XC_MC) ## 40-sample MC rows at the extra corners
# what make test does not run for time (the MC rows and the 8T rows at the extra corners): make xcorners
# commits them to reports/xcorners/ (flow/freeze.tcl: each names the sources it was made from, with their
# md5), and make test's extra-corner check reads them there (spec/check.tcl -committed), refusing any
# whose sources changed since
XC_COMMITTED = $(XC_MC) $(C8_XC_SIM) $(C8_XC_MC)
xcorners: pex $(BLCAPS) ## extra corners: benches and MC before and after extraction, held against the rows of their base corner -> build/spec_xcorners.txt; commits the rows make test does not run -> reports/xcorners/
	-$(MAKE) -k -j$(JOBS) --no-print-directory xcorners-sim xcorners-mc
	-$(MAKE) -k -j$(JOBS) --no-print-directory NET=post R=$(B)/results_post xcorners-sim xcorners-mc
	$(TCLSH) flow/freeze.tcl reports/xcorners $(XC_COMMITTED) $(subst $(R)/,$(B)/results_post/,$(XC_COMMITTED))
	$(TCLSH) spec/check.tcl -results $(R) -post $(B)/results_post -cols "$(XCOLS)" -stage pre -title "extra corners, pre / post-layout" -out $(B)/spec_xcorners.txt

mc-access: $(MC_INFO) ## 40-sample 3-sigma access times, NSR-SA vs latch SA (information)
	$(TCLSH) flow/access_report.tcl $(R) reports/access_3sigma.txt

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
$(R)/array_pattern_%.txt: benches/array_pattern.cir cells/array16/array16.spice $(NETDEPS)
	$(BENCH) array_pattern $* -netlist $(NET) -out $@
$(B)/pattern_full/array_pattern_%.txt: benches/array_pattern.cir cells/array16/array16.spice $(NETDEPS)
	$(BENCH) array_pattern $* -param short=0 -tag full -netlist $(NET) -out $@
pattern: $(foreach c,$(CORNERS),$(R)/array_pattern_$(c).txt) ## checkerboard + inverse on the corner words (rows 0, 15), tt/ss/ff
	@grep -H -E '^(errors|bits_read)' $^
$(B)/results_post/array_pattern_%.txt: benches/array_pattern.cir build/array16/pex.done $(NETDEPS)
	$(BENCH) array_pattern $* -netlist post -out $@
PATTERN_POST ?= $(CORNERS)
pattern-post: $(foreach c,$(PATTERN_POST),$(B)/results_post/array_pattern_$(c).txt) ## corner-word pattern on the extracted (C-only) tile, tt/ss/ff (make test: ss, the slowest)
	@grep -H -E '^(errors|bits_read|t_wl_qb_max_ps)' $^
pattern-full: $(foreach c,$(CORNERS),$(B)/pattern_full/array_pattern_$(c).txt) ## all 256 bits, tt/ss/ff
	@grep -H -E '^(errors|bits_read)' $^

# the generated views and what their writers read, built first: LEF <- build/<cell>/<cell>.mag (pex);
# Liberty <- build/results_post column_read, column_read_nldm, pin_caps, nsrsa_power (NET=post sim),
# column_char, column_leak (lib-char), build/<cell>/area.txt (pex); datasheet <- spec/check.tcl -stage all
# over build/results and build/results_post (sim and mc-spec, schematic and extracted; pex) and the
# reports make commits; symbols <- the subckt lines. views/array16.v, views/blackbox/ are written by hand.
# VIEWS=DIR writes them under DIR instead (tests/run.tcl regenerates them in build/tests/views)
VIEWS ?= views
views: pex $(BLCAPS) $$(RBLCAPS) ## LEF, Liberty, xschem symbols, datasheet -> views/ (VIEWS=DIR: elsewhere), after the results they read
	$(MAKE) -j$(JOBS) --no-print-directory sim mc-spec
	$(MAKE) -j$(JOBS) --no-print-directory NET=post R=$(B)/results_post sim mc-spec
	$(TCLSH) flow/lef.tcl -out $(VIEWS)/lef $(LAYOUT_CELLS)
	$(TCLSH) flow/liberty.tcl -out $(VIEWS)/lib
	$(TCLSH) flow/symbol.tcl -out $(VIEWS)/sym
	$(TCLSH) flow/datasheet.tcl -out $(VIEWS)/datasheet.md

plots: $(foreach c,$(CORNERS),$(R)/bitcell_butterfly_$(c).txt $(R)/bitcell_ncurve_$(c).txt) $(B)/plots/array16.png ## butterfly and N-curve PNGs, array16 layout render -> build/plots/
	$(TCLSH) flow/plots.tcl
$(B)/plots/array16.png: build/array16/array16.gds flow/render_gds.py
	mkdir -p $(B)/plots && klayout -zz -r flow/render_gds.py -rd gds=$< -rd out=$@

# ---- layout: DRC, LVS, extraction of every cell that has a layout script ------------------
LAYOUT := $(TCLSH) flow/layout.tcl
build/%.gds:
	$(LAYOUT) gds $(notdir $*)
$(foreach c,$(LAYOUT_CELLS),$(eval build/$(c)/$(c).gds: cells/$(c)/$(c)_layout.tcl flow/magic_lib.tcl flow/boundary.py))
# the array is tiled from the leaf layouts; its DRC runs the deck WITH density on a kit-filled copy
LEAF_CELLS := $(filter-out array16,$(LAYOUT_CELLS))
# cells that drc/lvs/pex cover: all of them; `make test` includes the array tile (sign-off ~1m50, its two
# planted faults ~1m45, corner-word pattern on the extraction ~5 min per corner, all on 2 cores);
# TEST_ARRAY=0 leaves it out for a quick run
TEST_ARRAY ?= 1
# corners of the corner-word pattern on the extracted tile in make test (CI budget; make pattern-post: all)
TEST_PATTERN_POST ?= ss
build/array16/array16.gds: $(foreach c,$(LEAF_CELLS),build/$(c)/$(c).gds)
build/array16/drc.txt: flow/fill_frame.py
build/array16/lvs.txt: $(foreach c,$(LEAF_CELLS),cells/$(c)/$(c).spice)
# the check scripts write their report and exit 1 on a finding; tests/run.tcl judges the report
build/%/drc.txt: build/%/$$*.gds flow/layout.tcl flow/signoff_lib.tcl
	-$(LAYOUT) drc $*
build/%/lvs.txt: build/%/$$*.gds cells/%/$$*.spice flow/layout.tcl flow/signoff_lib.tcl
	-$(LAYOUT) lvs $*
build/%/area.txt: build/%/$$*.gds
	$(LAYOUT) area $*
build/%/pex.done: build/%/$$*.gds flow/layout.tcl
	$(LAYOUT) pex $* && touch $@

drc: $(foreach c,$(LAYOUT_SET),build/$(c)/drc.txt) ## KLayout full deck (--no_density; array16 with density, filled) + Magic drc(full) per cell -> build/reports/drc.txt (make reports: reports/drc.txt)
	$(TCLSH) flow/layout_report.tcl drc -out $(B)/reports/drc.txt $(LAYOUT_SET)
lvs: $(foreach c,$(LAYOUT_SET),build/$(c)/lvs.txt) ## netgen + KLayout deep LVS per cell -> build/reports/lvs.txt (make reports: reports/lvs.txt)
	$(TCLSH) flow/layout_report.tcl lvs -out $(B)/reports/lvs.txt $(LAYOUT_SET)
pex: $(foreach c,$(LAYOUT_SET),build/$(c)/pex.done build/$(c)/area.txt) ## Magic RC extraction (array16: C only) -> build/<cell>/<cell>_pex.spice; areas -> build/reports/areas.txt
	$(TCLSH) flow/layout_report.tcl area -out $(B)/reports/areas.txt $(LAYOUT_SET)
array-layout: build/array16/drc.txt build/array16/lvs.txt build/array16/pex.done ## 16x16 array tile: gds, DRC (density on a filled copy), LVS, C extraction
	@grep -h -v '^#' build/array16/drc.txt build/array16/lvs.txt
post: pex $(BLCAPS) ## every bench on the extracted netlists -> build/results_post, spec check pre|post side by side
	-$(MAKE) -k -j$(JOBS) --no-print-directory NET=post R=$(B)/results_post sim mc
	$(TCLSH) spec/check.tcl -results $(R) -post $(B)/results_post -stage all -title "pre / post-layout" -out $(B)/spec_post.txt

post-sim: pex $(BLCAPS) ## nominal benches (also at the extra corners) and the 40-sample MC spec rows on the extracted netlists -> build/results_post (CI)
	$(MAKE) -k -j$(JOBS) --no-print-directory NET=post R=$(B)/results_post sim mc-spec xcorners-sim

check: ## hold the measured figures against spec/table.tcl
	$(TCLSH) spec/check.tcl -results $(R) -out $(B)/spec_pre.txt

faults: sim pattern drc lvs pex ## plant each fault in build/faults and show its check fails
	$(TCLSH) faults/run.tcl > $(B)/faults.txt.tmp; rc=$$?; mv $(B)/faults.txt.tmp $(B)/faults.txt; cat $(B)/faults.txt; exit $$rc

# the build step of make test: its exit status (not tail's) goes to build/build_step.rc, which
# tests/run.tcl holds (a failing sub-make fails make test)
TEST_TARGETS = check-tools sim mc-rows xcorners-sim pattern $(if $(filter 1,$(TEST_ARRAY)),pattern-post) drc lvs pex post-sim
build-step: ## the build part of make test (status -> build/build_step.rc, log build/build_step.log; BUILD_RC=FILE: status to FILE, log to FILE.log)
	@mkdir -p $(B); rm -f $(or $(BUILD_RC),$(B)/build_step.rc); set -o pipefail; \
	$(MAKE) -k -j$(JOBS) --no-print-directory $(addprefix -o ,$(GENERATED)) PATTERN_POST="$(TEST_PATTERN_POST)" LAYOUT_SET="$(if $(filter 1,$(TEST_ARRAY)),$(LAYOUT_CELLS),$(LEAF_CELLS))" \
	  $(TEST_TARGETS) 2>&1 | tee $(if $(BUILD_RC),$(BUILD_RC).log,$(B)/build_step.log) | tail -n 40; echo $$? > $(or $(BUILD_RC),$(B)/build_step.rc)

test: ## CI short form: ends with "N passed, M failed" (TEST_ARRAY=1: with the array16 layout)
	@$(MAKE) --no-print-directory build-step
	OBRA_TEST_ARRAY=$(TEST_ARRAY) OBRA_PATTERN_POST="$(TEST_PATTERN_POST)" OBRA_JOBS=$(JOBS) $(TCLSH) tests/run.tcl

# the list of what is not yet met (a planted list for a test: make release NOTMET=FILE)
NOTMET ?= spec/notmet.tcl
release: ## cut a release: refused while spec/notmet.tcl lists anything not yet met (naming each), or a spec row fails
	@$(TCLSH) flow/notmet.tcl release -list $(NOTMET)
	$(TCLSH) spec/check.tcl -results $(R) -post $(B)/results_post -stage all -notmet $(NOTMET) -title release
	$(TCLSH) spec/check.tcl -results $(R) -post $(B)/results_post -committed reports/xcorners -cols "$(XCOLS)" -stage pre -notmet $(NOTMET) -title "release, extra corners"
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
$(B)/results_post/$(1)_%.txt: benches/$(1).cir $(foreach c,$(LAYOUT_SET),build/$(c)/pex.done) $(FLOWDEPS)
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
# every laid-out cell, whatever LAYOUT_SET says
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
$(B)/results_post/nsrsa_arc_%.txt: benches/nsrsa_arc.cir build/nsrsa/pex.done $(FLOWDEPS)
	$(BENCH) nsrsa_arc $* -netlist post -out $@
# the tile's wiring capacitance per port (the top-level capacitors of the extracted tile), added to the leaf pins'
build/array16/tile_pins.txt: build/array16/pex.done flow/tile_pins.tcl
	$(TCLSH) flow/tile_pins.tcl build/array16/array16_pex.spice $@
$(B)/results_post/column_char_%.txt: benches/column_char.cir $(B)/results_post/bitcell_blcap_%.txt $(foreach c,$(LEAF_CELLS),build/$(c)/pex.done) $(FLOWDEPS)
	$(BENCH) column_char $* -netlist post -param cbl=@$(B)/results_post/bitcell_blcap_$*.txt -param clk=@$(B)/results_post/bitcell_blcap_$*.txt -out $@
$(B)/results_post/column_leak_%.txt: benches/column_leak.cir $(foreach c,$(LEAF_CELLS),build/$(c)/pex.done) $(FLOWDEPS)
	$(BENCH) column_leak $* -netlist post -out $@
.PHONY: lib-char
lib-char: $(LIB_CHAR) ## Liberty characterisation benches (column_char, column_leak) on the extracted netlists, tt/ss/ff
views: lib-char
TEST_TARGETS += lib-char
# make test regenerates the views (build/tests/views): the Liberty reads every cell's area, array16's too with TEST_ARRAY=0
TEST_TARGETS += $(foreach c,$(LAYOUT_CELLS),build/$(c)/area.txt)

# ---- 8T read-port column (issue 14, item 3): the nsrsa on RBL, spec rows 8t_* -------------------------
# RBL load from the extracted 8T cell (bitcell8t_rblcap, made by the top make like BLCAPS, for the
# schematic runs too); column8t_threshold (threshold after write / after read, RWL-to-QB, step margin),
# column8t_noflip (126 leaking cells, 6-sigma offset, 1-sigma noise), column8t_threshold_mc (40 samples).
# make test: tt/ss/ff nominal and the MC at tt, pre and post; make 8t-col: the MC at ss/ff and the
# extra corners too -> reports/column8t.txt
RBLCAPS := $(foreach c,$(CORNERS) $(XCORNERS),$(B)/results_post/bitcell8t_rblcap_$(c).txt)
.PRECIOUS: $(B)/results_post/bitcell8t_rblcap_%.txt
$(B)/results_post/bitcell8t_rblcap_%.txt: benches/bitcell8t_rblcap.cir build/bitcell8t/pex.done $(FLOWDEPS)
	$(BENCH) bitcell8t_rblcap $* -netlist build/bitcell8t/bitcell8t_pex.spice -out $@
C8_CAP = $(B)/results_post/bitcell8t_rblcap_$*.txt
C8_LOAD = -param cbl=@$(C8_CAP) -param cblw=@$(C8_CAP) -param crb_bl=@$(C8_CAP) -param crb_blb=@$(C8_CAP) -param icell=@$(C8_CAP)
C8_NOFLIP = -param cycles=1 -param nleak=126 -param in_rms_uv=@$(R)/nsrsa_noise_$*.txt -param off_sig=6 -param nrms_sig=1 -param lo0=-0.4
$(R)/column8t_threshold_%.txt: benches/column8t_threshold.cir $(B)/results_post/bitcell8t_rblcap_%.txt $(NETDEPS)
	$(BENCH) column8t_threshold $* $(C8_LOAD) -netlist $(NET) -out $@
$(R)/column8t_threshold_mc_%.txt: benches/column8t_threshold.cir $(B)/results_post/bitcell8t_rblcap_%.txt $(NETDEPS)
	$(BENCH) column8t_threshold $* $(C8_LOAD) -param cycles=1 $(MC_FAST) -mismatch 1 -param nmc=$(NMC) -param seed=$(SEED) -tag mc -netlist $(NET) -out $@
$(R)/column8t_noflip_%.txt: benches/column8t_threshold.cir $(B)/results_post/bitcell8t_rblcap_%.txt $(R)/nsrsa_noise_%.txt $(NETDEPS)
	$(BENCH) column8t_threshold $* $(C8_LOAD) $(C8_NOFLIP) -tag noflip -netlist $(NET) -out $@
C8_SIM    = $(foreach c,$(CORNERS),$(R)/column8t_threshold_$(c).txt $(R)/column8t_noflip_$(c).txt)
C8_MC     = $(R)/column8t_threshold_mc_tt.txt
C8_XC_SIM = $(foreach c,$(XCORNERS),$(R)/column8t_threshold_$(c).txt $(R)/column8t_noflip_$(c).txt)
# the 8t MC rows are set at tt: make xcorners holds them at fs and sf
C8_XC_MC  = $(R)/column8t_threshold_mc_fs.txt $(R)/column8t_threshold_mc_sf.txt
C8_MC_MORE = $(R)/column8t_threshold_mc_ss.txt $(R)/column8t_threshold_mc_ff.txt
sim: $(C8_SIM)
mc-rows mc-spec mc: $(C8_MC)
# the 8t benches at the extra corners go with make xcorners' MC part (xcorners-sim is in make test,
# which runs the 8t rows at tt/ss/ff only: its extra-corner check skips the 8t benches)
xcorners-mc: $(C8_XC_SIM) $(C8_XC_MC)
post-sim post xcorners: $(RBLCAPS)
.PHONY: 8t-col 8t-col-sim
8t-col-sim: $(C8_SIM) $(C8_MC) $(C8_XC_SIM) $(C8_XC_MC) $(C8_MC_MORE)
8t-col: pex $(RBLCAPS) ## 8T column (nsrsa on RBL): rows 8t_* pre/post at tt/ss/ff and the extra corners, MC at tt/ss/ff/fs/sf -> reports/column8t.txt
	$(MAKE) -k -j$(JOBS) --no-print-directory 8t-col-sim
	$(MAKE) -k -j$(JOBS) --no-print-directory NET=post R=$(B)/results_post 8t-col-sim
	$(TCLSH) flow/column8t_report.tcl reports/column8t.txt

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
$(1)/latchsa_offset_mc_%.txt: benches/latchsa_offset.cir $$(LS_ODEP_$(2))
	$$(BENCH) latchsa_offset $$* -mismatch 1 -param nmc=$$(NMC) -param seed=$$(SEED) -tag mc$(2) -netlist $$(LS_ONET_$(2)) -out $$@
# the weakest cell, nominal devices elsewhere, real strobe: the sizing check
$(1)/column_strobe_weak_%.txt: benches/column_strobe.cir $(1)/latchsa_offset_mc_%.txt $(B)/results_post/bitcell_blcap_%.txt $$(LS_DEP_$(2))
	$$(BENCH) column_strobe $$* -param cbl=@$(B)/results_post/bitcell_blcap_$$*.txt -param clk=@$(B)/results_post/bitcell_blcap_$$*.txt -param off_3s_mv=@$(1)/latchsa_offset_mc_$$*.txt \
	  -param wk=4 -param ideal=0 $$(LS_ARGS) -tag weak$(2) -netlist $$(LS_NET_$(2)) -out $$@
# the same with the ideal strobe 0.5 ns after WL (what column_read does), for comparison
$(1)/column_strobe_ideal_%.txt: benches/column_strobe.cir $(1)/latchsa_offset_mc_%.txt $(B)/results_post/bitcell_blcap_%.txt $$(LS_DEP_$(2))
	$$(BENCH) column_strobe $$* -param cbl=@$(B)/results_post/bitcell_blcap_$$*.txt -param clk=@$(B)/results_post/bitcell_blcap_$$*.txt -param off_3s_mv=@$(1)/latchsa_offset_mc_$$*.txt \
	  -param wk=4 -param ideal=1 $$(LS_ARGS) -tag ideal$(2) -netlist $$(LS_NET_$(2)) -out $$@
# 40-sample MC of both amplifiers on the plain cell (mismatch everywhere: cell, NSR-SA, latch, strobe)
$(1)/column_strobe_mc_%.txt: benches/column_strobe.cir $(1)/latchsa_offset_mc_%.txt $(B)/results_post/bitcell_blcap_%.txt $$(LS_DEP_$(2))
	$$(BENCH) column_strobe $$* -param cbl=@$(B)/results_post/bitcell_blcap_$$*.txt -param clk=@$(B)/results_post/bitcell_blcap_$$*.txt -param off_3s_mv=@$(1)/latchsa_offset_mc_$$*.txt \
	  -param wk=0 -param ideal=0 $$(LS_ARGS) -mismatch 1 -param nmc=$$(NMC) -param seed=$$(SEED) -tag mc$(2) -netlist $$(LS_NET_$(2)) -out $$@
endef
$(eval $(call ls_rules,$(B)/results,pre))
$(eval $(call ls_rules,$(B)/results_post,post))
$(R)/bitcell_iread_%.txt: benches/bitcell_iread.cir cells/bitcell/bitcell.spice $(FLOWDEPS)
	$(BENCH) bitcell_iread $* -param wk=4 -netlist cells/bitcell/bitcell.spice -out $@
$(R)/bitcell_iread_mc_%.txt: benches/bitcell_iread.cir cells/bitcell/bitcell.spice $(FLOWDEPS)
	$(BENCH) bitcell_iread $* -param wk=4 -mismatch 1 -param nmc=400 -param seed=$(SEED) -tag mc -netlist cells/bitcell/bitcell.spice -out $@
LS_REPORT_IN := $(foreach c,$(LS_CORNERS),$(foreach d,$(B)/results $(B)/results_post,$(d)/column_strobe_weak_$(c).txt $(d)/column_strobe_ideal_$(c).txt $(d)/latchsa_offset_mc_$(c).txt)) \
  $(foreach c,$(LS_MC_CORNERS),$(B)/results_post/column_strobe_mc_$(c).txt) \
  $(foreach c,ss ss_cold,$(R)/bitcell_iread_$(c).txt $(R)/bitcell_iread_mc_$(c).txt) \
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
define xc_rule
$(XC)/$(1)_%.txt: benches/$(1).cir flow/xcheck.tcl spec/table.tcl $(foreach c,$(LAYOUT_SET),build/$(c)/pex.done) $(KITDEPS) $$$$(XC_DEPS_$(1))
	$(TCLSH) flow/xcheck.tcl benches/$(1).cir $$* $$(XC_ARGS_$(1)) -out $$@
endef
$(foreach d,$(XC_DECKS),$(eval $(call xc_rule,$(d))))
XC_RESULTS = $(foreach d,$(XC_DECKS),$(foreach c,$(or $(XC_CORNERS_$(d)),$(XC_CORNERS)),$(XC)/$(d)_$(c).txt))
.PHONY: xcheck
xcheck: $$(XC_RESULTS) ## the independent benches (benches/xcheck_*.cir) on the extracted cells, tt/ss/ff -> build/xcheck/
TEST_TARGETS += xcheck

# the planted faults read what make test's build step makes (the latch strobe, the Liberty characterisation,
# the extra-corner and extracted results): `make faults` / `make` (main job) build the same first
faults: $(TEST_TARGETS)
