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
# short form for quick loops: make sim CORNERS_SHORT=1
ifdef CORNERS_SHORT
CORNERS := tt:27 ss:85 ff:-40
endif
VIEWS := schematic extracted
BENCHES := tb_gain tb_current tb_loop
# stage-1 MDAC network (mdac/): benches in mdac/bench, schematic view only until the MDAC is laid out
# (the pending list names the rows and views that wait for it)
MDAC_BENCHES := tb_settle tb_noise tb_trim tb_stage_current
MDAC_VIEWS := schematic
# cross-check corners (make xcheck): typical, ff/85 (bounds gain, current, out_cm), ss.bcs.bcs/85 (bounds the PM)
XC_CORNERS := tt:27 ff:85 ss.bcs.bcs:85
# Miller cap width (um): how probe_split.tcl tells Cc from the other caps
CC_W := 22

.PHONY: all signoff test kit netlists layout drc lvs pex sim sim-schematic sim-extracted sim-mdac gate clean print-corners print-benches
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
# the MDAC's simulation netlist: the OTA subckt and the MDAC network
$(R)/netlist/mdac_schematic.spice: ota/ota.spice mdac/mdac.spice
	@mkdir -p $(@D); cat $^ > $@

# ---- layout, DRC, LVS, extraction
# OTA_FAULT=m3space|open|swap_in|swap_out|short in the environment plants a CI fault (use with R=<own run folder>)
$(R)/layout/$(CELL).gds: ota/layout/ota_layout.tcl flow/layout_lib.tcl | kit
	@rm -rf $(@D); mkdir -p $(@D)
	cd $(@D) && OUT_GDS=$(CELL).gds $(MAGIC) $(CURDIR)/ota/layout/ota_layout.tcl > layout.log 2>&1 < /dev/null; \
	  rc=$$?; if [ $$rc -ne 0 ] || [ ! -s $(CELL).gds ] || grep -q 'technology "minimum"' layout.log; then \
	  tail -20 layout.log; echo "layout: FAILED (see $(@D)/layout.log)"; exit 1; fi
layout: $(R)/layout/$(CELL).gds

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
# the M/C/R reference, then netgen (kit setup) on Magic's extraction against the X-form schematic.
# Both always run; the target fails if either fails.
lvs: $(R)/layout/$(CELL).gds $(R)/netlist/$(CELL).cdl
	@flow/lvs.sh $< $(R)/netlist/$(CELL).cdl $(CELL) $(R)/lvs; k=$$?; \
	  flow/lvs_netgen.sh $< ota/$(CELL).spice $(CELL) $(R)/lvs-netgen; n=$$?; \
	  if [ $$k -ne 0 ] || [ $$n -ne 0 ]; then echo "LVS $(CELL): FAILED (KLayout exit $$k, netgen exit $$n)"; exit 1; fi

$(R)/netlist/extracted.spice: $(R)/layout/$(CELL).gds flow/extract.tcl
	@mkdir -p $(R)/pex
	flow/extract.sh $< $(CELL) $(R)/pex
	cp $(R)/pex/$(CELL)_pex.spice $@
pex: $(R)/netlist/extracted.spice

# ---- benches: one run folder per bench, view, corner and temperature
define simrule
$(R)/sim/$(1)/$(2)-$(3)-$(4)/results.tsv: ota/bench/$(2).sp $(R)/netlist/$(1)$(if $(filter tb_loop,$(2)),_probe).spice flow/run_bench.tcl
	@tclsh flow/run_bench.tcl ota/bench/$(2).sp $(R)/netlist/$(1)$(if $(filter tb_loop,$(2)),_probe).spice $(3) $(4) $$(@D) > /dev/null || { echo "bench $(2) $(1) $(3) $(4): FAILED (see $$(@D))"; exit 1; }
SIM_$(1) += $(R)/sim/$(1)/$(2)-$(3)-$(4)/results.tsv
endef
$(foreach v,$(VIEWS),$(foreach b,$(BENCHES),$(foreach c,$(CORNERS),$(eval $(call simrule,$(v),$(b),$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))))))))

# MDAC benches: $(R)/sim/VIEW/BENCH-CORNER-TEMP, netlist $(R)/netlist/mdac_VIEW.spice. tb_trim measures the
# long-sampling gain (gain_code64_ls, 2 more transients) only where the cross-check reads it (XC_CORNERS).
mdac_args = $(if $(filter tb_trim,$(1)),LSXC=$(if $(filter $(2),$(XC_CORNERS)),1,0))
define mdacrule
$(R)/sim/$(1)/$(2)-$(3)-$(4)/results.tsv: mdac/bench/$(2).sp $(R)/netlist/mdac_$(1).spice flow/run_bench.tcl
	@tclsh flow/run_bench.tcl mdac/bench/$(2).sp $(R)/netlist/mdac_$(1).spice $(3) $(4) $$(@D) $(call mdac_args,$(2),$(3):$(4)) > /dev/null || { echo "bench $(2) $(1) $(3) $(4): FAILED (see $$(@D))"; exit 1; }
SIM_mdac += $(R)/sim/$(1)/$(2)-$(3)-$(4)/results.tsv
endef
$(foreach v,$(MDAC_VIEWS),$(foreach b,$(MDAC_BENCHES),$(foreach c,$(CORNERS),$(eval $(call mdacrule,$(v),$(b),$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))))))))

sim-schematic: $(SIM_schematic)
sim-extracted: $(SIM_extracted)
sim-mdac: $(SIM_mdac)
sim: sim-schematic sim-extracted sim-mdac mc

# ---- Monte Carlo of the MDAC (device mismatch, tt/27: the kit's *_mismatch sections): one run folder
# per seed, $(R)/sim/schematic/tb_mc-tt-27/s<SEED>; flow/mc_stats.tcl sums up seeds 1..MC_N into that
# folder's results.tsv (KEY_worst, KEY_mean, KEY_sigma), which the gate reads for the rows whose bench is
# tb_mc@tt:27. MC_N = 40 for sign-off; the test runner's short form uses 8 (same seeds, same numbers).
MC_N ?= 40
MC_DIR := $(R)/sim/schematic/tb_mc-tt-27
MC_RUNS := $(foreach s,$(shell seq 1 $(MC_N)),$(MC_DIR)/s$(s)/results.tsv)
$(MC_DIR)/s%/results.tsv: mdac/bench/tb_mc.sp $(R)/netlist/mdac_schematic.spice flow/run_bench.tcl
	@tclsh flow/run_bench.tcl mdac/bench/tb_mc.sp $(R)/netlist/mdac_schematic.spice tt 27 $(@D) SEED=$* > /dev/null || { echo "mc seed $*: FAILED (see $(@D))"; exit 1; }
.PHONY: mc
mc: $(MC_RUNS)
	@tclsh flow/mc_stats.tcl $(MC_DIR) s $(MC_N) $(MC_DIR)/mc_stats.tsv $(MC_DIR)/results.tsv

# gate: the spec table, corner table and views held against the brief and the kit, then every
# figure against the spec table (specgate.tcl exit 0 pass, 1 a miss, 2 malformed input)
gate: 
	tclsh flow/spec_vs_brief.tcl
	tclsh flow/specgate.tcl $(R)/sim spec/spec.tsv spec/pending.tsv "$(VIEWS)" "$(CORNERS)"

# ---- corner sweep (issue 5 item 6): every MOS x CAP x RES section x temperature, both views, one
# run folder each: $(R)/sweep/VIEW/BENCH-MOS.CAP.RES-TEMP.  flow/corner_sweep.tcl names the
# combination that bounds each row (-> $(R)/sweep/bounds.tsv), fails when spec/corners.tsv lacks
# one, and checks DESIGN.md's generated figures block (`make figures` rewrites it).
SWEEP_MOS := tt ss ff sf fs
SWEEP_CAP := typ bcs wcs
SWEEP_RES := typ bcs wcs
SWEEP_TEMPS := -40 27 85
SWEEP_GRID := -mos "$(SWEEP_MOS)" -cap "$(SWEEP_CAP)" -res "$(SWEEP_RES)" -temps "$(SWEEP_TEMPS)" -views "$(VIEWS)" -benches "$(BENCHES)"
define sweeprule
$(R)/sweep/$(1)/$(2)-$(3)-$(4)/results.tsv: ota/bench/$(2).sp $(R)/netlist/$(1)$(if $(filter tb_loop,$(2)),_probe).spice flow/run_bench.tcl
	@tclsh flow/run_bench.tcl ota/bench/$(2).sp $(R)/netlist/$(1)$(if $(filter tb_loop,$(2)),_probe).spice $(3) $(4) $$(@D) > /dev/null || { rm -f $$@; echo "sweep $(2) $(1) $(3) $(4): FAILED (see $$(@D))"; exit 1; }
SWEEP_RUNS += $(R)/sweep/$(1)/$(2)-$(3)-$(4)/results.tsv
endef
$(foreach v,$(VIEWS),$(foreach b,$(BENCHES),$(foreach m,$(SWEEP_MOS),$(foreach c,$(SWEEP_CAP),$(foreach r,$(SWEEP_RES),$(foreach t,$(SWEEP_TEMPS),$(eval $(call sweeprule,$(v),$(b),$(m).$(c).$(r),$(t)))))))))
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
$(foreach v,$(VIEWS),$(foreach b,$(XC_BENCHES),$(foreach c,$(XC_CORNERS),$(eval $(call xcrule,$(v),$(word 1,$(subst :, ,$(b))),$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(b))))))))
# method A: the sign-off runs; corners outside CORNERS (CORNERS_SHORT) get their rules here
$(foreach c,$(filter-out $(CORNERS),$(XC_CORNERS)),$(foreach v,$(VIEWS),$(foreach b,$(BENCHES),$(eval $(call simrule,$(v),$(b),$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))))))))
XC_A := $(foreach v,$(VIEWS),$(foreach b,$(BENCHES),$(foreach c,$(XC_CORNERS),$(R)/sim/$(v)/$(b)-$(word 1,$(subst :, ,$(c)))-$(word 2,$(subst :, ,$(c)))/results.tsv)))
# MDAC cross-checks (schematic view): xc_noise (the same OTA in a plain cap_cmim network, switches as
# resistors at their op), xc_gain (static gain from A0 and beta by AC), xc_settle (tb_settle itself
# at a 10x tighter reltol and a 5x smaller maximum step, on its first three steps)
XC_SETTLE_ARGS := RELTOL=1e-5 TMAX=1e-11 RESID=0.5,-0.5,0.75 SEGS=1,2,1
define xcmdacrule
$(R)/xcheck/schematic/$(1)-$(3)-$(4)/results.tsv: mdac/bench/$(2).sp $(R)/netlist/mdac_schematic.spice flow/run_bench.tcl
	@tclsh flow/run_bench.tcl mdac/bench/$(2).sp $(R)/netlist/mdac_schematic.spice $(3) $(4) $$(@D) $(5) > /dev/null || { rm -f $$@; echo "xcheck bench $(1) schematic $(3) $(4): FAILED (see $$(@D))"; exit 1; }
XC_RUNS += $(R)/xcheck/schematic/$(1)-$(3)-$(4)/results.tsv
endef
$(foreach c,$(XC_CORNERS),$(eval $(call xcmdacrule,xc_noise,xc_noise,$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))),)))
$(foreach c,$(XC_CORNERS),$(eval $(call xcmdacrule,xc_gain,xc_gain,$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))),)))
$(foreach c,$(XC_CORNERS),$(eval $(call xcmdacrule,xc_settle,tb_settle,$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))),$(XC_SETTLE_ARGS))))
$(foreach c,$(filter-out $(CORNERS),$(XC_CORNERS)),$(foreach v,$(MDAC_VIEWS),$(foreach b,$(MDAC_BENCHES),$(eval $(call mdacrule,$(v),$(b),$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c)))))))) 
XC_A += $(foreach v,$(MDAC_VIEWS),$(foreach b,$(MDAC_BENCHES),$(foreach c,$(XC_CORNERS),$(R)/sim/$(v)/$(b)-$(word 1,$(subst :, ,$(c)))-$(word 2,$(subst :, ,$(c)))/results.tsv)))
.PHONY: xcheck
xcheck: $(XC_RUNS) $(XC_A)
	tclsh flow/xcheck.tcl spec/xcheck.tsv $(R)/sim $(R)/xcheck "$(VIEWS)" "$(XC_CORNERS)"

# ---- DESIGN.md's table of the MDAC's figures per corner (flow/mdac_figures.tcl): written by
# `make mdac-figures`, checked against the results by `make mdac-figures-check` (in signoff)
.PHONY: mdac-figures mdac-figures-check
mdac-figures: sim-mdac
	tclsh flow/mdac_figures.tcl $(R)/sim "$(CORNERS)" DESIGN.md -write
mdac-figures-check: sim-mdac
	tclsh flow/mdac_figures.tcl $(R)/sim "$(CORNERS)" DESIGN.md

# ---- the main job: full sign-off of the OTA and the MDAC network (schematic)
signoff: kit
	$(MAKE) drc
	$(MAKE) lvs
	$(MAKE) sim
	$(MAKE) gate
	$(MAKE) mdac-figures-check
	$(MAKE) xcheck
	$(MAKE) sweep

test:
	bash tests/run.sh

print-corners:
	@echo $(CORNERS)
print-benches:
	@echo $(BENCHES)

clean:
	rm -rf $(R)
