# Thusar build and checks. `make dc8` runs the main job, `make test` the tests.

PYTHON ?= python3
BUILD := build
RTL := rtl/thusar_ctrl.sv rtl/thusar_conversion.sv rtl/thusar_held.sv rtl/thusar_clock_gate.sv
CONFIGS := $(wildcard signoff/*.toml)
export TMPDIR ?= /tmp

.PHONY: all rtl synth tb rtl-bench unit dc8 records power signoff test deps clean

all: rtl synth

# CONTROLLER FOR CO-SIMULATION
rtl: $(BUILD)/rtl/thusar_ctrl.vvp $(BUILD)/rtl/mct_static.vvp

$(BUILD)/rtl/thusar_ctrl.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -s thusar_ctrl -o $@ $(RTL)

# MCT 5: precharge b9, step b8 to b4, b3 held at the track code
$(BUILD)/rtl/mct_static.vvp: $(RTL) benches/mct_static.sv
	mkdir -p $(@D)
	iverilog -g2012 -s mct_static -Pmct_static.PRECHARGE=520 -Pmct_static.STEP=504 -o $@ $(RTL) benches/mct_static.sv

# SYNTHESIS TO KIT CELLS
synth: $(BUILD)/synth/thusar_ctrl.spice

$(BUILD)/synth/thusar_ctrl.spice: $(RTL) flow/synth.ys
	mkdir -p $(@D)
	yosys -q -s flow/synth.ys -l $(BUILD)/synth/yosys.log

# CONTROLLER TESTBENCH
# Lint, the RTL in Icarus and Verilator, and the synthesised netlist in Icarus.
tb:
	$(MAKE) -C tb all

# Figures of the rtl sign-off bench: failed checks of both simulators, the rest from Icarus.
rtl-bench:
	@mkdir -p $(BUILD)
	@$(MAKE) -s -C tb sim verilator > $(BUILD)/rtl-bench.log 2>&1 || { cat $(BUILD)/rtl-bench.log; exit 1; }
	@$(PYTHON) -m thusar.rtlsum $(BUILD)/rtl/sim.log $(BUILD)/verilator/sim.log

# CHECKS
deps:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

unit: deps
	$(PYTHON) -m pytest -q thusar/tests

dc8: rtl
	signoff sim signoff/thusar.toml dc8 --corner tt

# Benches with no row of their own, run at every corner and recorded in doc/benches.md.
records: rtl
	signoff sim signoff/thusar.toml isd0
	signoff sim signoff/thusar.toml comp
	signoff sim signoff/thusar.toml edges --corner ss_cold

power: synth
	signoff sim signoff/thusar.toml power --corner tt

signoff: rtl synth
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

test: unit tb signoff

clean:
	rm -rf $(BUILD)
