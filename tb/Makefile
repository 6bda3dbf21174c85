SHELL        := /bin/bash
.SHELLFLAGS  := -o pipefail -c

ROOT    := ..
BUILD   := $(ROOT)/build
RTL     := $(addprefix $(ROOT)/rtl/,thusar_ctrl.sv thusar_conversion.sv thusar_held.sv thusar_clock_gate.sv)
BENCH   := tb_thusar_ctrl.sv
NETLIST := $(BUILD)/synth/thusar_ctrl.v
CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: all sim verilator lint synth gatesim clean

all: lint sim verilator gatesim

sim: $(BUILD)/rtl/tb.vvp
	vvp -n $< | tee $(BUILD)/rtl/sim.log

# The same bench compiled by Verilator, built with its default flags.
verilator: $(RTL) $(BENCH)
	mkdir -p $(BUILD)/verilator
	verilator --binary --timing -j 2 --top-module tb_thusar_ctrl -Mdir $(BUILD)/verilator $(RTL) $(BENCH) > $(BUILD)/verilator/build.log
	$(BUILD)/verilator/Vtb_thusar_ctrl | tee $(BUILD)/verilator/sim.log

lint:
	verilator --lint-only -Wall --timing --top-module tb_thusar_ctrl $(RTL) $(BENCH)

$(BUILD)/rtl/tb.vvp: $(RTL) $(BENCH)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $(RTL) $(BENCH)

synth: $(NETLIST)

# abc writes its scratch files under TMPDIR.
$(NETLIST): $(RTL) $(ROOT)/flow/synth.ys
	mkdir -p $(BUILD)/synth
	cd $(ROOT) && TMPDIR=/tmp yosys -q -l build/synth.log -s flow/synth.ys

# The kit models' specify blocks make Icarus print one notice per path, so the
# compiler output goes to a log.
gatesim: $(NETLIST) $(BENCH)
	mkdir -p $(BUILD)/gate
	iverilog -g2012 -o $(BUILD)/gate/tb.vvp $(BENCH) $(NETLIST) \
	  $(CELLS)/sg13g2_udp.v $(CELLS)/sg13g2_stdcell.v 2> $(BUILD)/gate/compile.log
	vvp -n $(BUILD)/gate/tb.vvp | tee $(BUILD)/gate/sim.log

clean:
	rm -rf $(BUILD)/rtl $(BUILD)/gate $(BUILD)/synth $(BUILD)/synth.log
