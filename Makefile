# oppipe-sg13 -- stage-1 OTA and MDAC sign-off.  `make signoff` is the main job, `make test` the tests.
# Everything is built under run/ (git-ignored).  Parallel: make -j$(nproc); one ngspice thread per run.
SHELL := /bin/bash
export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE := $(shell flow/setup.sh)
export PYTHON_EXE
KIT := $(PDK_ROOT)/ihp-sg13g2
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
R := run
CELL := ota
# corners held against the spec: spec/corners.tsv (typical, the extremes at both temperatures, and
# the combinations that bound a row in the corner sweep), as NAME:TEMP
CORNERS := $(shell awk -F'\t' '!/^\#/ && NF==6 {print $$1":"$$5}' spec/corners.tsv)
# short form (the test runner's, CI): typical and two extremes, the slow one hot (ss.bcs.bcs/85: noise,
# phase margin) and the fast one hot (ff/85: current, gain); they are the cross-check corners too.
# flow/short_corners.tcl holds this list to typical plus a slow and a fast extreme (issue 33: CI ends
# within 60 minutes on 2 cores; the full sign-off runs every corner of spec/corners.tsv)
ifdef CORNERS_SHORT
CORNERS := tt:27 ss.bcs.bcs:85 ff:85
endif
# VIEWS: the netlist views the benches run on: schematic, and ota_rc = the OTA's own R+C extraction (its
# layout) in the schematic MDAC network. GATE_VIEWS adds extracted = the stage-1 MDAC block after
# extraction, the view of the specification's acceptance: not built (no MDAC layout), every row is on
# the unmet list there (spec/unmet.tsv)
VIEWS := schematic ota_rc
GATE_VIEWS := $(VIEWS) extracted
BENCHES := tb_gain tb_current tb_loop
# stage-1 MDAC network (mdac/): benches in mdac/bench, in both views: ota_rc = the OTA's R+C
# extraction in the schematic MDAC network (the MDAC's own layout does not exist: the unmet list says so)
MDAC_BENCHES := tb_settle tb_noise tb_trim tb_stage_current
MDAC_VIEWS := schematic ota_rc
# cross-check corners (make xcheck): typical, ff/85 (bounds gain, current, out_cm), ss.bcs.bcs/85 (bounds the PM)
XC_CORNERS := tt:27 ff:85 ss.bcs.bcs:85
# Miller cap width (um): how probe_split.tcl tells Cc from the other caps
CC_W := 25.45

.PHONY: all signoff test kit netlists layout drc lvs pex sim sim-schematic sim-ota_rc sim-mdac gate clean print-corners print-benches print-sweep
all: signoff

kit:
	@tclsh flow/kitcheck.tcl

# ---- netlists from the one schematic source
$(R)/netlist/$(CELL).cdl: ota/ota.spice flow/spice2cdl.tcl | kit
	@mkdir -p $(@D)
	tclsh flow/spice2cdl.tcl $< $@
$(R)/netlist/schematic.spice: ota/ota.spice
	@mkdir -p $(@D); cp $< $@
$(R)/netlist/%_probe.spice: $(R)/netlist/%.spice flow/probe_split.tcl
	tclsh flow/probe_split.tcl $< $@ $(CELL) $(CC_W) OUTP=DP OUTN=DN
netlists: $(R)/netlist/$(CELL).cdl $(R)/netlist/schematic_probe.spice $(R)/netlist/mdac_schematic.spice
# the MDAC's simulation netlist: the OTA subckt (schematic, or its R+C extraction) and the MDAC network
$(R)/netlist/mdac_schematic.spice: ota/ota.spice mdac/mdac.spice
	@mkdir -p $(@D); cat $^ > $@
$(R)/netlist/mdac_ota_rc.spice: $(R)/netlist/ota_rc.spice mdac/mdac.spice
	@mkdir -p $(@D); cat $^ > $@

# ---- layout, DRC, LVS, extraction
# (the tests' planted layout faults are patches applied to a copy of the project: tests/faults/)
$(R)/layout/$(CELL).gds: ota/layout/ota_layout.tcl flow/layout_lib.tcl ota/$(CELL).spice | kit
	@rm -rf $(@D); mkdir -p $(@D)
	cd $(@D) && OUT_GDS=$(CELL).gds $(MAGIC) $(CURDIR)/ota/layout/ota_layout.tcl > layout.log 2>&1 < /dev/null; \
	  rc=$$?; if [ $$rc -ne 0 ] || [ ! -s $(CELL).gds ] || grep -q 'technology "minimum"' layout.log; then \
	  tail -20 layout.log; echo "layout: FAILED (see $(@D)/layout.log)"; exit 1; fi
layout: $(R)/layout/$(CELL).gds

# layout check from the GDS (flow/layout_check.py): the outer ptap guard ring and the input pair's ntap
# ring present and closed around their devices, the dummy fingers at both ends of the matched rows, the
# input pair's common centroid (centroids within 1 % of the finger pitch, rows ABBA../BAAB..);
# twin-net capacitance (flow/net_caps.tcl, Magic C extraction): each pair within 5 % of its twin
.PHONY: layout-check net-caps
layout-check: $(R)/layout/$(CELL).gds
	$(PYTHON_EXE) flow/layout_check.py $< $(CELL)
net-caps: $(R)/layout/$(CELL).gds
	@flow/extract.sh $< $(CELL) $(R)/pex-c > /dev/null
	tclsh flow/net_caps.tcl $(R)/pex-c/$(CELL)_pex.spice "x1:x2 z1:z2 OUTP:OUTN INP:INN g8p:g8n"

# DRC with two decks, both must report 0 (DESIGN.md "DRC: two decks"): the kit's KLayout deck (main +
# maximal, flat; DRC_MP workers) and Magic's drc(full) on the same GDS. Both always run and print
# their reports; the target fails if either reports a violation or fails.
DRC_MP ?= 2
drc: $(R)/layout/$(CELL).gds
	@flow/drc.sh --mp=$(DRC_MP) $< $(CELL) $(R)/drc; k=$$?; \
	  flow/magic_drc.sh $< $(CELL) $(R)/drc-magic; m=$$?; \
	  if [ $$k -ne 0 ] || [ $$m -ne 0 ]; then echo "DRC-GATE $(CELL): FAILED (KLayout exit $$k, Magic exit $$m)"; exit 1; fi; \
	  echo "DRC-GATE $(CELL): clean (KLayout 0, Magic 0)"
# LVS with two tools, both must match (DESIGN.md "LVS: two tools"): the kit's KLayout deck against
# the M/C/R reference in its flat mode and in deep mode, then netgen (kit setup) on Magic's extraction
# against the X-form schematic, with the layout's .subckt pin order held against the schematic's.
# Both always run; the target fails if either fails.
lvs: $(R)/layout/$(CELL).gds $(R)/netlist/$(CELL).cdl
	@flow/lvs.sh $< $(R)/netlist/$(CELL).cdl $(CELL) $(R)/lvs; k=$$?; \
	  flow/lvs_netgen.sh $< ota/$(CELL).spice $(CELL) $(R)/lvs-netgen; n=$$?; \
	  if [ $$k -ne 0 ] || [ $$n -ne 0 ]; then echo "LVS $(CELL): FAILED (KLayout exit $$k, netgen exit $$n)"; exit 1; fi

# ota_rc view: Magic R+C (flow/extract.sh mode rc: extresist, flat; flow/rc_fix.tcl rescales the
# node C to the C-only extraction, removes the rppd head R the model holds, sorts, checks the device
# count against the schematic and the cap_cmim top plates)
# then flow/rc_reduce.tcl: resistors below RC_RSHORT ohm shorted, series chains and dead ends merged
# (device and pin nodes kept; DESIGN.md "Extraction": 13k -> ~3.7k resistors, the OTA's figures within
# 0.5 %), so that the MDAC's transients on it take minutes, not hours
RC_RSHORT := 2
$(R)/netlist/ota_rc.spice: $(R)/layout/$(CELL).gds ota/$(CELL).spice flow/extract.sh flow/extract.tcl flow/rc_fix.tcl flow/rc_reduce.tcl
	@mkdir -p $(R)/pex $(@D)
	flow/extract.sh $< $(CELL) $(R)/pex rc ota/$(CELL).spice
	tclsh flow/rc_reduce.tcl $(R)/pex/$(CELL)_rc.spice $@ $(RC_RSHORT)
pex: $(R)/netlist/ota_rc.spice

# ---- benches: one run folder per bench, view, corner and temperature
define simrule
$(R)/sim/$(1)/$(2)-$(3)-$(4)/results.tsv: ota/bench/$(2).sp $(R)/netlist/$(1)$(if $(filter tb_loop,$(2)),_probe).spice flow/run_bench.tcl
	@tclsh flow/run_bench.tcl ota/bench/$(2).sp $(R)/netlist/$(1)$(if $(filter tb_loop,$(2)),_probe).spice $(3) $(4) $$(@D) > /dev/null || { echo "bench $(2) $(1) $(3) $(4): FAILED (see $$(@D))"; exit 1; }
SIM_$(1) += $(R)/sim/$(1)/$(2)-$(3)-$(4)/results.tsv
endef
$(foreach v,$(VIEWS),$(foreach b,$(BENCHES),$(foreach c,$(CORNERS),$(eval $(call simrule,$(v),$(b),$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))))))))

# MDAC benches: $(R)/sim/VIEW/BENCH-CORNER-TEMP, netlist $(R)/netlist/mdac_VIEW.spice. tb_trim measures the
# long-sampling gain (gain_code64_ls, 2 more transients) only where the cross-check reads it (XC_CORNERS).
# tb_settle and tb_trim in the ota_rc view: DRIFT=1000 uV (the settled value of the OTA's R+C view still
# moves by up to ~120 uV per 20 ns after the large steps (ff/85): its common-mode loop, DESIGN.md "Extraction"); the
# figures are printed and the rows held against their limits (on the unmet list in that view while they miss)
comma := ,
# EXT_STEPS_SHORT (the test runner's short form): tb_settle's ota_rc view on the four largest steps only
# (+-0.75 V inner, -+0.5 V at the full-scale ends), each a minute on the R+C netlist; tb_trim (both views)
# measures code 64 first and then only the end (code 0 or 127) that brackets gain 2 with it (ANCHORS=2:
# the same code, gain and headroom, two transients fewer; issue 33)
mdac_args = $(if $(filter tb_trim,$(1)),LSXC=$(if $(filter $(2):$(3),$(addsuffix :schematic,$(XC_CORNERS))),1,0) $(if $(EXT_STEPS_SHORT),ANCHORS=2)) $(if $(filter tb_trim:ota_rc,$(1):$(3)),DRIFT=1000) $(if $(filter tb_settle:ota_rc,$(1):$(3)),DRIFT=1000 $(if $(EXT_STEPS_SHORT),RESID=0.75$(comma)-0.75$(comma)-0.5$(comma)0.5 SEGS=1$(comma)2$(comma)0$(comma)3))
define mdacrule
$(R)/sim/$(1)/$(2)-$(3)-$(4)/results.tsv: mdac/bench/$(2).sp $(R)/netlist/mdac_$(1).spice flow/run_bench.tcl
	@tclsh flow/run_bench.tcl mdac/bench/$(2).sp $(R)/netlist/mdac_$(1).spice $(3) $(4) $$(@D) $(call mdac_args,$(2),$(3):$(4),$(1)) > /dev/null || { echo "bench $(2) $(1) $(3) $(4): FAILED (see $$(@D))"; exit 1; }
SIM_mdac += $(R)/sim/$(1)/$(2)-$(3)-$(4)/results.tsv
endef
$(foreach v,$(MDAC_VIEWS),$(foreach b,$(MDAC_BENCHES),$(foreach c,$(CORNERS),$(eval $(call mdacrule,$(v),$(b),$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))))))))

sim-schematic: $(SIM_schematic)
sim-ota_rc: $(SIM_ota_rc)
sim-mdac: $(SIM_mdac)
sim: sim-schematic sim-ota_rc sim-mdac mc

# ---- Monte Carlo of the MDAC (device mismatch, tt/27: the kit's *_mismatch sections), in each MDAC view
# (ota_rc: the OTA's R+C netlist, whose device instances draw their mismatch as the schematic's do):
# one run folder per seed, $(R)/sim/VIEW/tb_mc-tt-27/s<SEED>; flow/mc_stats.tcl sums up seeds 1..MC_N into
# that folder's results.tsv (KEY_worst, KEY_mean, KEY_sigma), which the gate reads for the rows whose
# bench is tb_mc@tt:27. MC_N = 40 for sign-off; the test runner's short form uses MC_N_SHORT = 6 (the same
# seeds 1..6, the same numbers). tb_mc refuses a sample whose drawn parameters are nominal and mc_stats.tcl
# a set of samples that do not vary (a Monte Carlo without mismatch, DESIGN.md "Monte Carlo").
MC_N ?= 40
MC_N_SHORT := 6
MC_SEEDS := $(shell seq 1 $(MC_N))
define mcrule
$(R)/sim/$(1)/tb_mc-tt-27/s%/results.tsv: mdac/bench/tb_mc.sp $(R)/netlist/mdac_$(1).spice flow/run_bench.tcl
	@tclsh flow/run_bench.tcl mdac/bench/tb_mc.sp $(R)/netlist/mdac_$(1).spice tt 27 $$(@D) SEED=$$* $(if $(filter ota_rc,$(1)),DRIFT=100) > /dev/null || { echo "mc $(1) seed $$*: FAILED (see $$(@D))"; exit 1; }
MC_RUNS_$(1) := $(foreach s,$(MC_SEEDS),$(R)/sim/$(1)/tb_mc-tt-27/s$(s)/results.tsv)
.PHONY: mc-$(1)
mc-$(1): $$(MC_RUNS_$(1))
	@tclsh flow/mc_stats.tcl $(R)/sim/$(1)/tb_mc-tt-27 s $(MC_N) $(R)/sim/$(1)/tb_mc-tt-27/mc_stats.tsv $(R)/sim/$(1)/tb_mc-tt-27/results.tsv
endef
# the Monte Carlo runs in both views; in the ota_rc view the settling steps' drift limit is 100 uV (the
# OTA's R+C view: settled values move by up to ~20 uV per 20 ns at tt, DESIGN.md "Extraction")
MC_VIEWS := schematic ota_rc
$(foreach v,$(MC_VIEWS),$(eval $(call mcrule,$(v))))
.PHONY: mc mc-figures mc-figures-check print-mc-short
mc: $(foreach v,$(MC_VIEWS),mc-$(v))
# DESIGN.md's Monte Carlo tables (flow/mc_figures.tcl): `make mc-figures` runs seeds 1..MC_N (40) and writes
# the tables of MC_N_SHORT and MC_N seeds; `make mc-figures-check` holds the table of the run's own sample
# count (40 in the sign-off, 6 in its short form) against the run
mc-figures: mc
	tclsh flow/mc_figures.tcl $(R)/sim DESIGN.md -write -views "$(MC_VIEWS)" -seeds "$(MC_N_SHORT) $(MC_N)"
mc-figures-check: mc
	tclsh flow/mc_figures.tcl $(R)/sim DESIGN.md -views "$(MC_VIEWS)"
print-mc-short:
	@echo $(MC_N_SHORT)

# gate: the spec table, corner table, views and deliverables held against the specification and the kit, then every
# figure against the spec table (specgate.tcl exit 0 pass, 1 a miss, 2 malformed input)
gate: 
	tclsh flow/spec_vs_brief.tcl
	tclsh flow/specgate.tcl $(R)/sim spec/spec.tsv spec/unmet.tsv "$(GATE_VIEWS)" "$(CORNERS)"

# ---- corner sweep (issues 5 and 28): every MOS x CAP x RES section x temperature, both views, one
# run folder each: $(R)/sweep/VIEW/BENCH-MOS.CAP.RES-TEMP, for the OTA's benches and the MDAC's (every
# row with a bench; the Monte Carlo rows are gated at tt/27 alone). flow/corner_sweep.tcl names the
# combination that bounds each row (-> $(R)/sweep/bounds.tsv), fails when spec/corners.tsv lacks
# one or a bound past its limit is not on spec/unmet.tsv, and checks DESIGN.md's generated figures
# block (`make figures` rewrites it).
# SWEEP_SKIP (BENCH@VIEW): not swept in that view; these run at the gated corners only (README,
# DESIGN.md "Measured figures, and the corners that bound them"). In ota_rc tb_settle and tb_trim take
# ~6 min per corner each (8 transients on the R+C netlist; 135 combinations ~14 CPU-hours each): the
# settling row already misses over that whole view (spec/unmet.tsv settling@ota_rc); the trim rows are
# swept in the schematic view (their margins and the views' difference: DESIGN.md).
SWEEP_MOS := tt ss ff sf fs
SWEEP_CAP := typ bcs wcs
SWEEP_RES := typ bcs wcs
SWEEP_TEMPS := -40 27 85
SWEEP_BENCHES := $(BENCHES) $(MDAC_BENCHES)
SWEEP_SKIP := tb_settle@ota_rc tb_trim@ota_rc
SWEEP_GRID := -mos "$(SWEEP_MOS)" -cap "$(SWEEP_CAP)" -res "$(SWEEP_RES)" -temps "$(SWEEP_TEMPS)" -views "$(VIEWS)" -benches "$(SWEEP_BENCHES)" -skip "$(SWEEP_SKIP)"
# a bench's deck, netlist and parameters (the MDAC's as at the gated corners, mdac_args, without
# tb_trim's long-sampling cross-check transients: LSXC=0 everywhere)
sweep_deck = $(if $(filter $(1),$(MDAC_BENCHES)),mdac/bench,ota/bench)/$(1).sp
sweep_net = $(R)/netlist/$(if $(filter $(2),$(MDAC_BENCHES)),mdac_$(1),$(1)$(if $(filter tb_loop,$(2)),_probe)).spice
define sweeprule
$(R)/sweep/$(1)/$(2)-$(3)-$(4)/results.tsv: $(call sweep_deck,$(2)) $(call sweep_net,$(1),$(2)) flow/run_bench.tcl
	@tclsh flow/run_bench.tcl $(call sweep_deck,$(2)) $(call sweep_net,$(1),$(2)) $(3) $(4) $$(@D) $(if $(filter $(2),$(MDAC_BENCHES)),$(call mdac_args,$(2),sweep,$(1))) > /dev/null || { rm -f $$@; echo "sweep $(2) $(1) $(3) $(4): FAILED (see $$(@D))"; exit 1; }
SWEEP_RUNS += $(R)/sweep/$(1)/$(2)-$(3)-$(4)/results.tsv
endef
# the slow benches first, so that -jN ends with the short ones
$(foreach b,$(filter tb_settle tb_trim,$(SWEEP_BENCHES)) $(filter-out tb_settle tb_trim,$(SWEEP_BENCHES)),$(foreach v,$(VIEWS),$(if $(filter $(b)@$(v),$(SWEEP_SKIP)),,$(foreach m,$(SWEEP_MOS),$(foreach c,$(SWEEP_CAP),$(foreach r,$(SWEEP_RES),$(foreach t,$(SWEEP_TEMPS),$(eval $(call sweeprule,$(v),$(b),$(m).$(c).$(r),$(t))))))))))
.PHONY: sweep sweep-sims figures
sweep-sims: $(SWEEP_RUNS)
sweep: sweep-sims
	tclsh flow/corner_sweep.tcl $(SWEEP_GRID) check $(R)/sweep
	tclsh flow/corner_sweep.tcl $(SWEEP_GRID) design $(R)/sweep DESIGN.md
figures: sweep-sims
	tclsh flow/corner_sweep.tcl $(SWEEP_GRID) design $(R)/sweep DESIGN.md -write

# ---- cross-checks (issue 5 item 5): each figure of tb_gain, tb_current and tb_loop against a second
# method (ota/bench/xc_*.sp) at tt/27, ff/85 (bounds gain, current and out_cm) and ss.bcs.bcs/85
# (bounds the differential PM), both views; flow/xcheck.tcl holds each pair to spec/xcheck.tsv.
# Netlists: flow/xcheck_net.tcl.
XC_BENCHES := xc_gain_dc: xc_outcm_tran: xc_current:_sense xc_loop:_e2
$(R)/netlist/%_sense.spice: $(R)/netlist/%.spice flow/xcheck_net.tcl
	tclsh flow/xcheck_net.tcl sense $< $@ $(CELL) VDD ISUM
$(R)/netlist/%_e2.spice: $(R)/netlist/%.spice flow/xcheck_net.tcl
	tclsh flow/xcheck_net.tcl gate $< $@ $(CELL) e2 E2G OUTP,OUTN
define xcrule
$(R)/xcheck/$(1)/$(2)-$(3)-$(4)/results.tsv: ota/bench/$(2).sp $(R)/netlist/$(1)$(5).spice flow/run_bench.tcl
	@tclsh flow/run_bench.tcl ota/bench/$(2).sp $(R)/netlist/$(1)$(5).spice $(3) $(4) $$(@D) > /dev/null || { rm -f $$@; echo "xcheck bench $(2) $(1) $(3) $(4): FAILED (see $$(@D))"; exit 1; }
XC_RUNS += $(R)/xcheck/$(1)/$(2)-$(3)-$(4)/results.tsv
endef
# every view runs every second method here, xc_loop too (issue 34: its double injection at the OTA's input
# pins holds tb_loop's Tian break at the output pins in the ota_rc view as in the schematic)
$(foreach v,$(VIEWS),$(foreach b,$(XC_BENCHES),$(foreach c,$(XC_CORNERS),$(eval $(call xcrule,$(v),$(word 1,$(subst :, ,$(b))),$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(b))))))))
# method A: the sign-off runs; corners outside CORNERS (CORNERS_SHORT) get their rules here
$(foreach c,$(filter-out $(CORNERS),$(XC_CORNERS)),$(foreach v,$(VIEWS),$(foreach b,$(BENCHES),$(eval $(call simrule,$(v),$(b),$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))))))))
XC_A := $(foreach v,$(VIEWS),$(foreach b,$(BENCHES),$(foreach c,$(XC_CORNERS),$(R)/sim/$(v)/$(b)-$(word 1,$(subst :, ,$(c)))-$(word 2,$(subst :, ,$(c)))/results.tsv)))
# MDAC cross-checks (schematic view): xc_noise (the same OTA in a plain cap_cmim network, switches as
# resistors at their op), xc_gain (static gain from A0 and beta by AC), xc_settle (the settling figure by
# its own deck: the MDAC netlist with its own clocks and data, load, 8 ns point found on its P2 waveform,
# settled value and reduction, tb_settle's eight steps in another order; nothing of tb_settle.sp)
define xcmdacrule
$(R)/xcheck/schematic/$(1)-$(3)-$(4)/results.tsv: mdac/bench/$(2).sp $(R)/netlist/mdac_schematic.spice flow/run_bench.tcl
	@tclsh flow/run_bench.tcl mdac/bench/$(2).sp $(R)/netlist/mdac_schematic.spice $(3) $(4) $$(@D) $(5) > /dev/null || { rm -f $$@; echo "xcheck bench $(1) schematic $(3) $(4): FAILED (see $$(@D))"; exit 1; }
XC_RUNS += $(R)/xcheck/schematic/$(1)-$(3)-$(4)/results.tsv
endef
$(foreach c,$(XC_CORNERS),$(eval $(call xcmdacrule,xc_noise,xc_noise,$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))),)))
$(foreach c,$(XC_CORNERS),$(eval $(call xcmdacrule,xc_gain,xc_gain,$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))),)))
$(foreach c,$(XC_CORNERS),$(eval $(call xcmdacrule,xc_settle,xc_settle,$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))),)))
$(foreach c,$(filter-out $(CORNERS),$(XC_CORNERS)),$(foreach v,$(MDAC_VIEWS),$(foreach b,$(MDAC_BENCHES),$(eval $(call mdacrule,$(v),$(b),$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c)))))))) 
XC_A += $(foreach b,$(MDAC_BENCHES),$(foreach c,$(XC_CORNERS),$(R)/sim/schematic/$(b)-$(word 1,$(subst :, ,$(c)))-$(word 2,$(subst :, ,$(c)))/results.tsv))
# MDAC second methods in both views (seconds on the schematic, under a minute on ota_rc): xc_ktc (the
# charge through the top-plate switches, netlist _tps: flow/xcheck_net.tcl chan) for tb_noise's kT/C,
# xc_stage_current (every VDD terminal behind a sense source, netlist _vdd: xcheck_net.tcl sensetree)
# for tb_stage_current; the total noise's method B (schematic: its hold part is xc_noise's), the two
# parts summed in power by flow/xc_rss.tcl
$(R)/netlist/mdac_%_tps.spice: $(R)/netlist/mdac_%.spice flow/xcheck_net.tcl
	tclsh flow/xcheck_net.tcl chan $< $@.tmp mdac VCMI TPP SUMP && tclsh flow/xcheck_net.tcl chan $@.tmp $@ mdac VCMI TPN SUMN; rc=$$?; rm -f $@.tmp; exit $$rc
$(R)/netlist/mdac_%_vdd.spice: $(R)/netlist/mdac_%.spice flow/xcheck_net.tcl
	tclsh flow/xcheck_net.tcl sensetree $< $@ mdac VDD ISUM
define xcmdacvrule
$(R)/xcheck/$(1)/$(2)-$(3)-$(4)/results.tsv: mdac/bench/$(2).sp $(R)/netlist/mdac_$(1)_$(5).spice flow/run_bench.tcl
	@tclsh flow/run_bench.tcl mdac/bench/$(2).sp $(R)/netlist/mdac_$(1)_$(5).spice $(3) $(4) $$(@D) > /dev/null || { rm -f $$@; echo "xcheck bench $(2) $(1) $(3) $(4): FAILED (see $$(@D))"; exit 1; }
XC_RUNS += $(R)/xcheck/$(1)/$(2)-$(3)-$(4)/results.tsv
endef
$(foreach v,$(MDAC_VIEWS),$(foreach c,$(XC_CORNERS),$(eval $(call xcmdacvrule,$(v),xc_ktc,$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))),tps))$(eval $(call xcmdacvrule,$(v),xc_stage_current,$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))),vdd))))
define xcrssrule
$(R)/xcheck/schematic/xc_noise_total-$(1)-$(2)/results.tsv: $(R)/xcheck/schematic/xc_noise-$(1)-$(2)/results.tsv $(R)/xcheck/schematic/xc_ktc-$(1)-$(2)/results.tsv flow/xc_rss.tcl
	@tclsh flow/xc_rss.tcl $$(@D) xc_noise_total_uv $(R)/xcheck/schematic/xc_noise-$(1)-$(2)/results.tsv xc_noise_hold_reset_uv $(R)/xcheck/schematic/xc_ktc-$(1)-$(2)/results.tsv xc_ktc_uv > /dev/null || { rm -f $$@; echo "xcheck xc_noise_total schematic $(1) $(2): FAILED"; exit 1; }
XC_RUNS += $(R)/xcheck/schematic/xc_noise_total-$(1)-$(2)/results.tsv
endef
$(foreach c,$(XC_CORNERS),$(eval $(call xcrssrule,$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))))))
XC_A += $(foreach b,tb_noise tb_stage_current,$(foreach c,$(XC_CORNERS),$(R)/sim/ota_rc/$(b)-$(word 1,$(subst :, ,$(c)))-$(word 2,$(subst :, ,$(c)))/results.tsv))
.PHONY: xcheck xcheck-rc
xcheck: $(XC_RUNS) $(XC_A)
	tclsh flow/xcheck.tcl spec/xcheck.tsv $(R)/sim $(R)/xcheck "$(VIEWS)" "$(XC_CORNERS)"
# the settling pairs in the ota_rc view, at XC_RC_CORNERS only, in the full sign-off only (not in signoff-short,
# the test runner's): xc_settle takes ~9 min per corner on the OTA's R+C netlist (as tb_settle; DRIFT 1000 uV as
# tb_settle's there), and the test runner's tb_settle runs other steps there (EXT_STEPS_SHORT). The rows are
# spec/xcheck.tsv's tb_settle rows with their tolerances, held in the ota_rc view
XC_RC_CORNERS := tt:27
define xcrcrule
$(R)/xcheck/ota_rc/xc_settle-$(1)-$(2)/results.tsv: mdac/bench/xc_settle.sp $(R)/netlist/mdac_ota_rc.spice flow/run_bench.tcl
	@tclsh flow/run_bench.tcl mdac/bench/xc_settle.sp $(R)/netlist/mdac_ota_rc.spice $(1) $(2) $$(@D) DRIFT=1000 > /dev/null || { rm -f $$@; echo "xcheck bench xc_settle ota_rc $(1) $(2): FAILED (see $$(@D))"; exit 1; }
XC_RC_RUNS += $(R)/xcheck/ota_rc/xc_settle-$(1)-$(2)/results.tsv $(R)/sim/ota_rc/tb_settle-$(1)-$(2)/results.tsv
endef
$(foreach c,$(XC_RC_CORNERS),$(eval $(call xcrcrule,$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))))))
xcheck-rc: $(XC_RC_RUNS)
	@mkdir -p $(R)/xcheck
	awk -F'\t' -v OFS='\t' '/^#/ {print; next} NF==10 && $$3=="tb_settle" {$$2="ota_rc"; print}' spec/xcheck.tsv > $(R)/xcheck/settle_ota_rc.tsv
	tclsh flow/xcheck.tcl $(R)/xcheck/settle_ota_rc.tsv $(R)/sim $(R)/xcheck ota_rc "$(XC_RC_CORNERS)"

# ---- DESIGN.md's table of the MDAC's figures per corner (flow/mdac_figures.tcl): written by
# `make mdac-figures`, checked against the results by `make mdac-figures-check` (in signoff)
.PHONY: mdac-figures mdac-figures-check
mdac-figures: sim-mdac sim-schematic sim-ota_rc
	tclsh flow/mdac_figures.tcl $(R)/sim "$(CORNERS)" DESIGN.md -write -views "$(MDAC_VIEWS)"
mdac-figures-check: sim-mdac sim-schematic sim-ota_rc
	tclsh flow/mdac_figures.tcl $(R)/sim "$(CORNERS)" DESIGN.md -views "$(MDAC_VIEWS)"

# ---- the main job: full sign-off of the OTA and the MDAC network (schematic)
signoff: kit
	$(MAKE) drc
	$(MAKE) lvs
	$(MAKE) layout-check
	$(MAKE) net-caps
	$(MAKE) sim
	$(MAKE) gate
	$(MAKE) mdac-figures-check
	$(MAKE) mc-figures-check
	$(MAKE) xcheck
	$(MAKE) xcheck-rc
	$(MAKE) sweep
# the test runner's short form (CI, 2 cores, < 60 min): make signoff-short CORNERS_SHORT=1 MC_N=$(MC_N_SHORT):
# the same checks at typical and the bounding corners, without the corner sweep and the check of
# DESIGN.md's per-corner tables (both need every corner; `make signoff` runs them); the Monte Carlo
# table of MC_N_SHORT seeds is checked
.PHONY: signoff-short signoff-short-runs
signoff-short: kit
	$(MAKE) -Otarget signoff-short-runs
	$(MAKE) gate
	$(MAKE) mc-figures-check
	$(MAKE) xcheck
# every run of the short form in one graph, so that make -jN keeps every core busy (issue 33): the
# extraction first (the ota_rc benches wait for it), then the benches, with DRC, LVS and the layout
# checks among them (each target's output kept together: -Otarget)
signoff-short-runs: pex sim drc lvs layout-check net-caps $(XC_RUNS) $(XC_A)

test:
	bash tests/run.sh

print-corners:
	@echo $(CORNERS)
print-benches:
	@echo $(BENCHES)
# the sweep's benches and the BENCH@VIEW pairs it skips (tests/suite_sweep.sh)
print-sweep:
	@echo "$(SWEEP_BENCHES)"; echo "$(SWEEP_SKIP)"

clean:
	rm -rf $(R)
