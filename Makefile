# oppipe-sg13 -- stage-1 OTA sign-off.  `make signoff` is the main job, `make test` the tests.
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
# Miller cap width (um): how probe_split.tcl tells Cc from the other caps
CC_W := 22

.PHONY: all signoff test kit netlists layout drc lvs pex sim sim-schematic sim-extracted gate clean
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
netlists: $(R)/netlist/$(CELL).cdl $(R)/netlist/schematic_probe.spice

# ---- layout, DRC, LVS, extraction
# OTA_FAULT=m3space|open in the environment plants a CI fault (use with R=<own run folder>)
$(R)/layout/$(CELL).gds: ota/layout/ota_layout.tcl flow/layout_lib.tcl | kit
	@rm -rf $(@D); mkdir -p $(@D)
	cd $(@D) && OUT_GDS=$(CELL).gds $(MAGIC) $(CURDIR)/ota/layout/ota_layout.tcl > layout.log 2>&1 < /dev/null; \
	  rc=$$?; if [ $$rc -ne 0 ] || [ ! -s $(CELL).gds ] || grep -q 'technology "minimum"' layout.log; then \
	  tail -20 layout.log; echo "layout: FAILED (see $(@D)/layout.log)"; exit 1; fi
layout: $(R)/layout/$(CELL).gds

drc: $(R)/layout/$(CELL).gds
	flow/drc.sh $< $(CELL) $(R)/drc
lvs: $(R)/layout/$(CELL).gds $(R)/netlist/$(CELL).cdl
	flow/lvs.sh $< $(R)/netlist/$(CELL).cdl $(CELL) $(R)/lvs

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

sim-schematic: $(SIM_schematic)
sim-extracted: $(SIM_extracted)
sim: sim-schematic sim-extracted

gate: 
	tclsh flow/specgate.tcl $(R)/sim spec/spec.tsv spec/pending.tsv "$(VIEWS)" "$(CORNERS)"

# ---- the main job: full sign-off of the OTA
signoff: kit
	$(MAKE) drc
	$(MAKE) lvs
	$(MAKE) sim
	$(MAKE) gate

test:
	bash tests/run.sh

clean:
	rm -rf $(R)
