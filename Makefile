# Thusar build and checks. `make dc8` runs the main job, `make test` the tests.

PYTHON ?= python3
BUILD := build
RTL := rtl/thusar_ctrl.sv
CONFIGS := $(wildcard signoff/*.toml)
export TMPDIR ?= /tmp

.PHONY: all rtl synth tb lint unit dc8 signoff test deps clean

all: rtl synth

# CONTROLLER FOR CO-SIMULATION
rtl: $(BUILD)/rtl/thusar_ctrl.vvp $(BUILD)/rtl/mct_static.vvp

$(BUILD)/rtl/thusar_ctrl.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -s thusar_ctrl -o $@ $(RTL)

# MCT 5: precharge b9, step b8 to b4
$(BUILD)/rtl/mct_static.vvp: $(RTL) benches/mct_static.sv
	mkdir -p $(@D)
	iverilog -g2012 -s mct_static -Pmct_static.PRECHARGE=512 -Pmct_static.STEP=496 -o $@ $(RTL) benches/mct_static.sv

# SYNTHESIS TO KIT CELLS
synth: $(BUILD)/synth/thusar_ctrl.spice

$(BUILD)/synth/thusar_ctrl.spice: $(RTL) flow/synth.ys
	mkdir -p $(@D)
	yosys -q -s flow/synth.ys -l $(BUILD)/synth/yosys.log

# CHECKS
deps:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

unit: deps
	$(PYTHON) -m pytest -q thusar/tests

dc8: rtl
	signoff sim signoff/thusar.toml dc8 --corner tt

signoff: rtl synth
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

test: unit tb signoff

clean:
	rm -rf $(BUILD)
