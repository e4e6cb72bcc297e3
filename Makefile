# ------------------------------------------------------------------------------
# Makefile: build and check maize-tank
# ------------------------------------------------------------------------------

# ---- tools; defaults for a login shell that sets none of them ----
PDK_ROOT   ?= /opt/pdk
FLOW_HOME  ?= /opt/orfs/flow
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT FLOW_HOME PYTHON_EXE

XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS    := vco_core vco_bias vco_buf amp_det
CONFIG    := signoff/maize_tank.toml
BUILD     := build

NETLISTS  := $(BLOCKS:%=$(BUILD)/xschem/%.spice)
FLOW_NETLIST := $(BUILD)/flow/wake_ctrl.spice
REGEN     := $(BLOCKS:%=$(BUILD)/schgen/%.sch)

.PHONY: all netlists schematics check-schematics layout merged rules layout-png tcltest test results \
        tune-record stress long-wake bias-record crossings cputime plots gnuplot clean model kvco-record flow

# ---- whole circuit at typical ----
all: netlists merged model
	signoff sim $(CONFIG) wake --corner typ

# ---- xschem sources ----
# The committed schematics are written from xschem/src by schgen; regenerate
# them with 'make schematics' after editing a source.
schematics: $(BLOCKS:%=xschem/%.sch)

xschem/%.sch: xschem/src/%.tcl scripts/schgen.tcl
	tclsh scripts/schgen.tcl $< $@

$(BUILD)/schgen/%.sch: xschem/src/%.tcl scripts/schgen.tcl
	@mkdir -p $(dir $@)
	tclsh scripts/schgen.tcl $< $@

check-schematics: $(REGEN)
	@for b in $(BLOCKS); do \
	  cmp -s xschem/$$b.sch $(BUILD)/schgen/$$b.sch || { echo "xschem/$$b.sch differs from its source: run make schematics"; exit 1; }; \
	done; echo "schematics match their sources"

# ---- netlists ----
netlists: $(NETLISTS) $(FLOW_NETLIST)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

# ---- drawn core ----
# The layout is drawn anew on every call (under two seconds), so a patched
# script in a copy of the project is always the one drawn.
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT     := $(BUILD)/layout/vco_core.gds
MERGED     := $(BUILD)/merged/vco_core.spice

layout:
	@mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vco_core.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $(LAYOUT) || { echo "no $(LAYOUT)"; exit 1; }

# Hierarchical extraction, each drawn unit merged into one device; equal units
# on the same nets are then one instance with m (merge_units.tcl says why)
merged: layout $(BUILD)/xschem/vco_core.spice
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../scripts/extract_core.tcl > extract.log 2>&1 \
	  || { tail -20 extract.log; exit 1; }
	@mkdir -p $(dir $(MERGED))
	tclsh scripts/merge_units.tcl -parallel $(BUILD)/layout/vco_core.hier.spice $(BUILD)/xschem/vco_core.spice vco_core $(MERGED)

# The specification's two IHP rules, measured by the project's own script
rules: layout
	tclsh scripts/ihp_rules.tcl $(LAYOUT)

# Picture of the layout for the docs (committed)
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT) doc/vco_core_layout.png

# The slow bias nodes' DC step at release, precharged against running
bias-record: netlists merged
	@for c in typ slow fast; do for t in -20 85; do \
	  signoff sim $(CONFIG) bias_dc --corner $$c --at temp=$$t --samples 0 --out $(BUILD)/bias-record/$$c$$t | grep '^bias_dc' || exit 1; \
	done; done

# ---- Verilog-A model ----
MODEL_OSDI := $(BUILD)/model/vco.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/vco.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# ---- wake logic ----
# The stock flow runs in a folder of its own outside the project, kept when a
# step fails; its routed netlist becomes kit-cell SPICE for the benches.
FLOW_SOURCES := rtl/wake_ctrl.sv $(wildcard flow/*) scripts/verilog_spice.tcl scripts/flow_bench.tcl

flow:
	@rm -f $(FLOW_NETLIST)
	@$(MAKE) --no-print-directory $(FLOW_NETLIST)

$(FLOW_NETLIST): $(FLOW_SOURCES)
	@work=$$(mktemp -d /tmp/maize-tank-flow.XXXXXX) && \
	  sh flow/run.sh $$work && \
	  tclsh scripts/flow_bench.tcl netlist $$work $(FLOW_NETLIST) && \
	  rm -rf $$work

# ---- tests ----
tcltest:
	tclsh tests/all.tcl

# ---- CI: everything from source, then sign-off on each configuration ----
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The committed schematics are compared with their sources before anything is
# netlisted, so that a rule rebuilding xschem/*.sch cannot hide a difference.
test:
	$(MAKE) check-schematics
	$(MAKE) netlists
	$(MAKE) merged
	$(MAKE) rules
	$(MAKE) model
	tclsh tests/all.tcl
	@status=0; for c in $(CONFIGS); do \
	  echo "==== signoff run $$c"; \
	  signoff run $$c || status=1; \
	done; \
	echo "==== signoff/pending (not met or not built yet)"; \
	cat signoff/pending; \
	exit $$status

# ---- records and tables ----
# The results table of README.md, from the last whole sign-off run
results:
	@for file in README.md doc/datasheet.md; do \
	  tclsh scripts/results.tcl -into $$file $(BUILD)/signoff/maize_tank/spec/values.csv \
	    signoff/maize_tank.limits.toml $(CONFIG) || exit 1; \
	done

# The datasheet's plots (committed), from the last whole sign-off run and the
# tuning-gain record; RUN and RECORD_RUN name those runs in the plots' titles.
# gnuplot is installed here when missing.
SPEC_RUNS  := $(BUILD)/signoff/maize_tank/spec
RUN        ?= the last sign-off run
RECORD_RUN ?= the last make kvco-record
LONG_WAKE_RUN ?= the last make long-wake
LONG_WAKE_LOG ?= $(BUILD)/long-wake/typ/spec/long_wake/typ/run.log
KVCO_CSV   ?= $(BUILD)/kvco-record/kvco.csv

plots: gnuplot
	@mkdir -p $(BUILD)/plots
	tclsh scripts/plot_data.tcl pn $(BUILD)/plots/pn.dat $(SPEC_RUNS)/pn/typ/command.log \
	  $(SPEC_RUNS)/pn/slow/command.log $(SPEC_RUNS)/pn/fast/command.log
	gnuplot -e "data='$(BUILD)/plots/pn.dat'; out='doc/phase_noise.png'; run='pn bench, core extracted, $(RUN)'" \
	  scripts/plots/phase_noise.gp
	tclsh scripts/plot_data.tcl wake $(BUILD)/plots/wake.dat $(SPEC_RUNS)/wake/typ/wake_wave.txt
	gnuplot -e "data='$(BUILD)/plots/wake.dat'; out='doc/wake.png'; run='wake bench, typ, core extracted, $(RUN)'" \
	  scripts/plots/wake.gp
	tclsh scripts/plot_data.tcl longwake $(BUILD)/plots/longwake.dat $(LONG_WAKE_LOG)
	gnuplot -e "data='$(BUILD)/plots/longwake.dat'; out='doc/long_wake.png'; run='long-wake record, typ, core extracted, $(LONG_WAKE_RUN)'" \
	  scripts/plots/longwake.gp
	tclsh scripts/plot_data.tcl tune $(BUILD)/plots/tune $(KVCO_CSV)
	gnuplot -e "prefix='$(BUILD)/plots/tune'; out='doc/tuning.png'; run='core extracted, $(RECORD_RUN)'" \
	  scripts/plots/tuning.gp

gnuplot:
	@command -v gnuplot >/dev/null || { export DEBIAN_FRONTEND=noninteractive; \
	  apt-get update -q && apt-get install -y -q gnuplot-nox; }

# One long tune run a corner against the tune bench's short reading
tune-record: netlists merged
	@for c in typ slow fast; do signoff sim $(CONFIG) tune_record --corner $$c || exit 1; done

# Largest voltage across each core device, against the kit's rating
stress: netlists merged
	@for c in typ slow fast; do signoff sim $(CONFIG) stress --corner $$c || exit 1; done

# Frequency and slow bias nodes from READY to 2.5 us after enable, against
# a settled reference; about half an hour of CPU a corner, the corners side by side
long-wake: netlists merged
	@pids=""; for c in typ slow fast; do \
	  signoff sim $(CONFIG) long_wake --corner $$c --samples 0 --out $(BUILD)/long-wake/$$c > $(BUILD)/long-wake-$$c.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; status=0; for p in $$pids; do wait $$p || status=1; done; \
	for c in typ slow fast; do tail -n 3 $(BUILD)/long-wake-$$c.log; done; exit $$status

# Tuning gain from 0.1 to 1.1 V at each corner and temperature end, the
# transistors with the model fitted on the same run beside them; about 300 CPU s
# a run, six runs one after another (up to 2 ngspice at once in each)
KVCO_RUNS := $(BUILD)/kvco-record/runs

kvco-record: netlists merged model
	@rm -rf $(KVCO_RUNS)
	@for c in typ slow fast; do for t in -20 85; do \
	  signoff sim $(CONFIG) kvco_record --corner $$c --at temp=$$t --samples 0 --out $(KVCO_RUNS)/$$c$$t || exit 1; \
	done; done
	tclsh scripts/fit_record.tcl $(BUILD)/kvco-record/kvco.csv doc/kvco-record.md $(KVCO_RUNS)

# Shortest bench of each block once at each crossing of the ranges, outside CI
crossings: netlists merged
	tclsh scripts/crossings.tcl $(CONFIG) $(BUILD)/crossings $(BUILD)/crossings/runs doc/crossings.md

# CPU time of each bench at one corner, without mismatch samples; run with -j.
# Every simulator run writes its CPU time beside its log (scripts/cpu/ngspice).
CPU_BENCHES := gm tune wake det pd imb push pn enpulse enpulse_long ramp deadtank model logic
CPU_CORNER   = $(if $(filter gm,$*),slow,$(if $(filter pd,$*),fast,typ))

cputime: $(CPU_BENCHES:%=$(BUILD)/cputime/%.log)
	tclsh scripts/cputime.tcl $(BUILD)/cputime

$(BUILD)/cputime/%.log: $(NETLISTS) $(FLOW_NETLIST) $(MODEL_OSDI) merged
	@mkdir -p $(dir $@)
	PATH=$(CURDIR)/scripts/cpu:$$PATH signoff sim $(CONFIG) $* --corner $(CPU_CORNER) --samples 0 --out $(BUILD)/cputime/$* > $@

clean:
	rm -rf $(BUILD)
