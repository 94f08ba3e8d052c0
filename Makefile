PYTHON ?= python3
BUILD := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
VERILOGA := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,$(BUILD)/osdi/%.osdi,$(VERILOGA))

.PHONY: all netlists models cosim synth-check layout ring-rc ring-floor timing dco-params trims rtl-test sim bringup plots pytest test clean

all: netlists models cosim synth-check layout

# SCHEMATICS
netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder. Without
# its kit it exits 0 and writes every device as IS MISSING under a subcircuit
# with no ports, so the rule reads the netlist and fails on either.
KIT = $(PDK_ROOT)/$(or $(PDK),sky130A)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) $(notdir $<) >/dev/null
	@test -s $@ || { echo "$*: xschem wrote no netlist" >&2; exit 1; }
	@if grep -q 'IS MISSING' $@ || ! awk '/^\.subckt/ {found = 1; if (NF < 3 && ((getline next_line) <= 0 || next_line !~ /^\+/)) bare = 1} END {exit bare || !found}' $@; then \
	  echo "$*: devices IS MISSING or a subcircuit with no ports: no SKY130 kit at $(KIT)" >&2; rm -f $@; exit 1; fi

# LAYOUT
# layout/dco_core.tcl draws the ring core in Magic (dco_slice is one column of
# it). The drawn core's schematic for LVS is spice/dco_core.spice with its
# rows and leaf cells and without the wire estimates, which stand in for the
# drawn wire only where the core is simulated from its schematic.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DCO_LEAVES := $(addprefix $(BUILD)/xschem/,dco_inv.spice dco_tristate.spice dco_fine.spice dco_prop.spice)

layout: $(BUILD)/layout/dco_core.gds $(BUILD)/layout/dco_core.spice

$(BUILD)/layout/dco_%.gds: layout/dco_core.tcl
	@mkdir -p $(@D)
	printf 'set ::part %s\nsource layout/dco_core.tcl\nquit -noprompt\n' $* > $(@D)/run_$*.tcl
	$(MAGIC) $(@D)/run_$*.tcl > $(@D)/dco_$*.log 2>&1
	@test -s $@

$(BUILD)/layout/dco_core.spice: $(DCO_LEAVES) spice/dco_row.spice spice/dco_core.spice
	@mkdir -p $(@D)
	cat $(DCO_LEAVES) spice/dco_row.spice > $@
	grep -v '^\.include\|^xwire' spice/dco_core.spice >> $@

# Outside CI: the ring bench on the core extracted with resistance, from a
# copy of signoff/dco_core.toml with parasitics = "rc" and without the post
# script and rows that read a capacitance-only netlist, beside the same bench
# on capacitance alone, at ss and typical. Each deck with resistance runs for
# more than 20 minutes.
RC_CORNERS := ss_125C_1v71,tt_027C_1v80

ring-rc: layout
	@mkdir -p $(BUILD)/ring_rc
	awk '/^# PROJECT ROWS/ {exit} /^post = / {next} /^minutes = / {print "minutes = 120"; next} {print} \
	  /^\[library\]/ {print "parasitics = \"rc\""}' \
	  signoff/dco_core.toml > $(BUILD)/ring_rc/dco_core_rc.toml
	signoff sim signoff/dco_core.toml ring --corner $(RC_CORNERS) -j 2 --out $(BUILD)/ring_rc/c
	signoff sim $(BUILD)/ring_rc/dco_core_rc.toml ring --corner $(RC_CORNERS) -j 2 --out $(BUILD)/ring_rc/rc
	@grep -H f_max_mhz $(BUILD)/ring_rc/c/spec/ring/*/run.log $(BUILD)/ring_rc/rc/spec/ring/*/run.log

# Outside CI: the floor of what resistance costs a kit gate.
# layout/kit_ring.tcl draws seven sky130_fd_sc_hd__inv_2 in a ring, and
# benches/kit_ring.sp runs it through a copy of signoff/dco_core.toml for that
# cell, with capacitance alone and with parasitics = "rc", at ss and typical.
ring-floor: $(BUILD)/layout/kit_ring.gds $(BUILD)/layout/kit_ring.spice
	@mkdir -p $(BUILD)/ring_floor
	awk '/^# PROJECT ROWS/ {exit} /^#/ || /^post = / {next} \
	  {sub(/"dco_core"/, "\"kit_ring\""); sub(/benches\/ring\.sp/, "benches/kit_ring.sp"); print}' \
	  signoff/dco_core.toml > $(BUILD)/ring_floor/kit_ring.toml
	awk '{print} /^\[library\]/ {print "parasitics = \"rc\""}' \
	  $(BUILD)/ring_floor/kit_ring.toml > $(BUILD)/ring_floor/kit_ring_rc.toml
	signoff sim $(BUILD)/ring_floor/kit_ring.toml ring --corner $(RC_CORNERS) -j 2 --out $(BUILD)/ring_floor/c
	signoff sim $(BUILD)/ring_floor/kit_ring_rc.toml ring --corner $(RC_CORNERS) -j 2 --out $(BUILD)/ring_floor/rc
	@grep -H f_max_mhz $(BUILD)/ring_floor/c/spec/ring/*/run.log $(BUILD)/ring_floor/rc/spec/ring/*/run.log

$(BUILD)/layout/kit_ring.gds: layout/kit_ring.tcl
	@mkdir -p $(@D)
	printf 'source layout/kit_ring.tcl\nquit -noprompt\n' > $(@D)/run_kit_ring.tcl
	$(MAGIC) $(@D)/run_kit_ring.tcl > $(@D)/kit_ring.log 2>&1
	@test -s $@

$(BUILD)/layout/kit_ring.spice: spice/kit_ring.spice
	@mkdir -p $(@D)
	cp $< $@

# VERILOG-A MODELS
models: $(OSDI)

$(BUILD)/osdi/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf -o $@ $<

# LOGIC
RTL := $(shell cat rtl/aaric_logic.f)
IVERILOG := iverilog -g2012 -Wno-timescale

cosim: $(BUILD)/model/cosim_top.vvp

$(BUILD)/model/cosim_top.vvp: $(RTL) model/cosim_top.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s cosim_top -o $@ $^

# Synthesis of the whole logic by Yosys, as a check that it is synthesisable
synth-check: $(BUILD)/logic/aaric_logic.synth.log

$(BUILD)/logic/aaric_logic.synth.log: $(RTL)
	@mkdir -p $(@D)
	yosys -q -l $@ -p 'read_slang $(RTL) --top aaric_logic; synth -top aaric_logic; check -assert; stat' >/dev/null

# TIMING
# The kit's stock flow takes the logic to its clock tree, and flow/timing.tcl
# reads each domain's slack with the slow and then the fast Liberty. The flow
# bench of signoff/aaric.toml runs the whole flow to the routed design in CI,
# so this target is for work on the SDC.
FLOW_WORK := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/aaric_logic/base
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
TIMING_CORNERS := slow:ss_100C_1v60 fast:ff_n40C_1v95

timing: $(FLOW_RESULTS)/4_cts.odb flow/timing.tcl
	@cd $(FLOW_WORK) && for corner in $(TIMING_CORNERS); do \
	  CORNER=$${corner%%:*} LIBERTY=$(LIBERTY)/sky130_fd_sc_hd__$${corner##*:}.lib \
	  ODB=$(abspath $(FLOW_RESULTS))/4_cts.odb SDC=$(abspath $(FLOW_RESULTS))/4_cts.sdc \
	  RC=$(FLOW_HOME)/platforms/sky130hd/setRC.tcl \
	  openroad -exit -no_init $(abspath flow/timing.tcl) > timing_$${corner%%:*}.log 2>&1; \
	  status=$$?; grep '^slack\|^timing' timing_$${corner%%:*}.log; \
	  [ $$status -eq 0 ] || exit 1; \
	done

$(FLOW_RESULTS)/4_cts.odb: $(RTL) flow/config.mk flow/aaric_logic.sdc
	@mkdir -p $(FLOW_WORK)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_WORK)) \
	  NUM_CORES=$$(nproc) cts > $(FLOW_WORK)/flow.log 2>&1 || { tail -30 $(FLOW_WORK)/flow.log; exit 1; }

# Regenerate the DCO package and the twin's corners from a dco run at the three corners:
#   make dco-params DCO_RUN=build/signoff/aaric/spec/dco RUN_NAME="..."
dco-params:
	$(PYTHON) -m aaric.twin $(DCO_RUN) "$(RUN_NAME)"

# Regenerate the pump trim table from the model bench at the three corners, N = 10 and 15:
#   make trims RUN_NAME="..."
CORNERS := ss_125C_1v71,tt_027C_1v80,ff_n40C_1v89

# The sim exits 1 there, because the jitter row is measured at typical alone,
# so aaric/trims.py checks that all three runs left their fits at both ratios.
trims: all
	-signoff sim signoff/aaric.toml model --corner $(CORNERS) -j 3 --out $(BUILD)/trims
	$(PYTHON) -m aaric.trims $(BUILD)/trims/spec/model "$(RUN_NAME)"

$(BUILD)/model/%_tb.vvp: $(RTL) tb/%_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s $*_tb -o $@ $^

$(BUILD)/model/run_start_tb.vvp: $(RTL) model/cosim_top.sv tb/run_start_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s run_start_tb -o $@ $^

rtl-test: $(BUILD)/model/integral_tb.vvp $(BUILD)/model/sdm_tb.vvp $(BUILD)/model/capture_tb.vvp \
          $(BUILD)/model/run_start_tb.vvp
	vvp -n $(BUILD)/model/integral_tb.vvp
	vvp -n $(BUILD)/model/sdm_tb.vvp
	vvp -n $(BUILD)/model/capture_tb.vvp
	vvp -n $(BUILD)/model/run_start_tb.vvp

# CHECKS
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_027C_1v80

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, and the pending list is printed even when one fails.
test: all pytest rtl-test
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# TYPICAL LOCK
sim: all
	signoff sim signoff/aaric.toml loop --corner $(TYPICAL)
	$(PYTHON) -m aaric.plots lock build/signoff/aaric.sim.loop/spec/loop/$(TYPICAL)_ndiv_15/step \
	  doc/lock_transient.png

# One block more on transistors at each step, at typical
bringup: all
	signoff sim signoff/aaric.toml bringup --corner $(TYPICAL) --at ndiv=15

# Plots from the runs that make test leaves behind
plots:
	$(PYTHON) -m aaric.plots tuning build/signoff/aaric/spec/dco/*/dco_table.csv doc/tuning_curves.png
	cp build/signoff/aaric/spec/model/$(TYPICAL)/phase_noise.png doc/phase_noise.png
	$(PYTHON) -m aaric.plots layout $(BUILD)/layout/dco_core.gds doc/layout.png

clean:
	rm -rf $(BUILD)
