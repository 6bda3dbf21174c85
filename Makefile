# Thusar build and checks. `make dc8` runs the main job, `make test` the tests.

PYTHON ?= python3
BUILD := build
RTL := rtl/thusar_ctrl.sv rtl/thusar_conversion.sv rtl/thusar_held.sv rtl/thusar_clock_gate.sv
CONFIGS := $(wildcard signoff/*.toml)
export TMPDIR ?= /tmp

.PHONY: all rtl synth flow layout layout-png plots model tb rtl-bench unit dc8 records crossed power power-whole signoff test deps clean

all: rtl synth

# CONTROLLER FOR CO-SIMULATION
rtl: $(BUILD)/rtl/thusar_ctrl.vvp $(BUILD)/rtl/mct_static.vvp $(BUILD)/rtl/bridge_static.vvp

$(BUILD)/rtl/thusar_ctrl.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -s thusar_ctrl -o $@ $(RTL)

# MCT 5: precharge b9, step b8 to b4, b3 held at the track code
$(BUILD)/rtl/mct_static.vvp: $(RTL) benches/mct_static.sv
	mkdir -p $(@D)
	iverilog -g2012 -s mct_static -Pmct_static.PRECHARGE=520 -Pmct_static.STEP=504 -o $@ $(RTL) benches/mct_static.sv

# Bridge count: precharge b3, step to 0, a floating with the x-vg node
$(BUILD)/rtl/bridge_static.vvp: $(RTL) benches/mct_static.sv
	mkdir -p $(@D)
	iverilog -g2012 -s mct_static -Pmct_static.PRECHARGE=8 -Pmct_static.STEP=0 -Pmct_static.FLOAT_A=1 -o $@ $(RTL) benches/mct_static.sv

# SYNTHESIS TO KIT CELLS
synth: $(BUILD)/synth/thusar_ctrl.spice

$(BUILD)/synth/thusar_ctrl.spice: $(RTL) flow/synth.ys
	mkdir -p $(@D)
	yosys -q -s flow/synth.ys -l $(BUILD)/synth/yosys.log

# CONTROLLER FLOW
# The synthesised netlist through ORFS to a routed design, then OpenSTA at the
# slow and fast corners (about 10 minutes on 3 cores).
flow:
	flow/flow.sh

# DAC CORE LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/cdac.gds

$(BUILD)/layout/cdac.gds: layout/cdac.tcl
	mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/cdac.tcl < /dev/null > magic.log 2>&1
	@test -s $@ || { tail -20 $(@D)/magic.log; exit 1; }

# Picture of the layout for the documents, committed with its generator
layout-png: $(BUILD)/layout/cdac.gds
	klayout -zz -r layout/cdac_png.py -rd gds=$< -rd png=doc/cdac_layout.png

# CONTROLLER TESTBENCH
# Lint, the RTL in Icarus and Verilator, and the synthesised netlist in Icarus.
tb:
	$(MAKE) -C tb all

# Figures of the rtl sign-off bench: failed checks of both simulators, the rest from Icarus.
# A failed check is a figure and not a stop, so both simulators always run and the
# first failures are shown. Old logs go first, so that a bench that does not build or
# ends without its figures stops here.
rtl-bench:
	@mkdir -p $(BUILD)
	@rm -f $(BUILD)/rtl/sim.log $(BUILD)/verilator/sim.log
	@{ $(MAKE) -s -C tb sim; $(MAKE) -s -C tb verilator; } > $(BUILD)/rtl-bench.log 2>&1 || true
	@$(PYTHON) -m thusar.rtlsum $(BUILD)/rtl/sim.log $(BUILD)/verilator/sim.log || { cat $(BUILD)/rtl-bench.log; exit 1; }
	@grep -m 20 '^FAIL' $(BUILD)/rtl-bench.log >&2 || true

# CHECKS
deps:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

unit: deps
	$(PYTHON) -m pytest -q thusar/tests

dc8: rtl layout
	signoff sim signoff/thusar.toml dc8 --corner tt

# Benches with no row of their own, run at every corner and recorded in doc/benches.md.
records: rtl layout
	signoff sim signoff/thusar.toml hold
	signoff sim signoff/thusar.toml isd0
	signoff sim signoff/thusar.toml comp
	signoff sim signoff/thusar.toml edges

# Each block's shortest bench at the crossed corners of benches/crossed.toml.
CROSSED := ss_cold_hv ss_cold_rcbest ff_hot_rcworst
crossed: rtl layout
	for bench in hold ota comp dc8; do \
	  for corner in $(CROSSED); do signoff sim benches/crossed.toml $$bench --corner $$corner; done; \
	done

power: rtl synth layout
	signoff sim signoff/thusar.toml power --corner tt

# The error model at every corner and at 125 C, without mismatch samples.
model: rtl layout
	signoff sim signoff/thusar.toml model --samples 0 --out $(BUILD)/signoff/model

# The datasheet's curves from the runs of make model and make power.
plots:
	PYTHONPATH=. python3 doc/plots.py --model $(BUILD)/signoff/model/spec/model/tt \
	  --hot $(BUILD)/signoff/model/spec/model/ff_hot --power $(BUILD)/signoff/thusar.sim.power/spec/power/tt

# The same frame with the core and the logic in one deck, to check the split (about
# 45 minutes of one thread).
power-whole: rtl synth layout
	signoff sim signoff/thusar.toml power --corner tt -D power_frame=whole --out $(BUILD)/signoff/power-whole

# Both configurations at once: their longest runs (mct, about an hour each on this
# machine) then share the cores instead of following one another.
signoff: rtl synth layout
	@mkdir -p $(BUILD); pids=""; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config > $(BUILD)/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "signoff run $$config"; cat $(BUILD)/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

test: unit tb signoff

clean:
	rm -rf $(BUILD)
