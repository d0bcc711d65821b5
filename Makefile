# wta8 build and test targets

BUILD   := build
COSIM   := $(BUILD)/cosim/wta8_ctrl.so
VLNGGEN ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen
GDS     := $(BUILD)/layout/wta8_core.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LYP     := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
SCHEMATICS := wta8_mirror wta8_steer wta8_qfg wta8_trip wta8_nand wta8_buffer wta8_strobe wta8_line wta8_bias

.PHONY: all cosim layout layout-caps layout-png lint demo test test-judge test-near-tie test-line test-dead-time test-tbias test-caps \
	test-xschem test-model test-controller test-flow test-noise test-datasheet test-leakage test-offset xschem-check sim \
	crossings controller-bench flow leakage-table offset-budget datasheet-sweeps datasheet clean

all: cosim

cosim: $(COSIM)

# The decks run the controller as a Verilator model in d_cosim. ngspice's vlnggen script writes the
# port tables and builds the objects; it stops short of the shared library here, so we link it.
$(COSIM): rtl/wta8_ctrl.sv benches/cosim/wta8_ctrl_cosim.sv
	rm -rf $(BUILD)/cosim/verilator
	mkdir -p $(BUILD)/cosim/verilator
	cd $(BUILD)/cosim/verilator && POSIXLY_CORRECT=1 ngspice $(VLNGGEN) --top-module wta8_ctrl_cosim $(abspath $^) > vlnggen.log 2>&1
	cd $(BUILD)/cosim/verilator/_obj_dir && g++ --shared verilator_shim.o verilated.o verilated_threads.o \
		Vlng__ALL.a -pthread -o $(abspath $@)

layout: $(GDS)

$(GDS): layout/wta8_core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wta8_core.tcl

# extracted capacitance on fg and x of every channel
layout-caps: $(GDS)
	signoff extract signoff/wta8_core.toml wta8_core
	tclsh scripts/layout_caps.tcl $(BUILD)/extracted/wta8_core.spice

# picture of the drawn core
layout-png: $(GDS)
	$(PYTHON_EXE) scripts/core_png.py $(GDS) $(LYP) doc/wta8_core.png

lint:
	verilator --lint-only -Wall -Wno-DECLFILENAME rtl/wta8_ctrl.sv

# the controller around the core's model in Icarus, with the reset test
controller-bench:
	tclsh scripts/controller_bench.tcl

# the controller through the stock OpenROAD flow, timed at slow and fast; outputs in build/flow
flow:
	tclsh scripts/flow.tcl

# pattern through the whole circuit at one corner
demo: cosim layout
	tclsh scripts/demo.tcl $(CORNER)

# one bench at one corner, while working: make sim BENCH=rotation CORNER=slow
sim: cosim layout
	signoff sim signoff/wta8.toml $(BENCH) --corner $(CORNER)

# each block's shortest bench and the whole circuit at the crossings, outside CI
CROSSINGS := ss_lowcap,ff_cold,ff_hot_low_supply,sf_cold,sf_hot,fs_cold,fs_hot,tt_vpre_low,tt_vpre_high
crossings: cosim layout
	mkdir -p $(BUILD)
	bash -o pipefail -c 'signoff sim benches/crossings.toml mirror qfg logic pattern resolution decision \
		--corner $(CROSSINGS) -j 4 --out $(BUILD)/signoff/crossings 2>&1 | tee $(BUILD)/crossings.log'

# the datasheet's sweeps and the model's parameters on the extracted core, outside CI (about 12 minutes
# on 2 cores); they rewrite the tables in doc/datasheet
datasheet-sweeps: cosim layout
	tclsh scripts/datasheet_sweeps.tcl

# the datasheet's plots from those tables, with gnuplot
datasheet:
	tclsh scripts/datasheet.tcl

# the window judge against waveforms with known answers
test-judge:
	tclsh tests/judge.tcl

# the near-tie reading against waveforms with known answers
test-near-tie:
	tclsh tests/near_tie.tcl

# the input_step deck's line figures against waveforms with known answers
test-line:
	tclsh tests/line.tcl

# the dead_time deck's step times against waveforms with known answers
test-dead-time:
	tclsh tests/dead_time.tcl

# the tbias deck's excursion against a stand-in line of known swing
test-tbias:
	tclsh tests/tbias.tcl

# drawn schematics against the SPICE cells, netlisted by xschem and compared by netgen
xschem-check:
	tclsh scripts/xschem_check.tcl $(SCHEMATICS)

# the schematic check against planted mismatches and tools that fail
test-xschem:
	tclsh tests/xschem.tcl $(SCHEMATICS)

# the extracted-capacitance report against a netlist of known answer
test-caps:
	tclsh tests/layout_caps.tcl

# the model bench's measurements and the model itself against known answers
test-model:
	tclsh tests/model.tcl

# the controller bench's reading of its output, against stand-ins
test-controller:
	tclsh tests/controller.tcl

# the flow's report readers against stand-in reports
test-flow:
	tclsh tests/flow.tcl

# the noise estimate against spectra of known answer
test-noise:
	tclsh tests/noise.tcl

# the sweeps' collection of figures against stand-in runs
test-datasheet:
	tclsh tests/datasheet.tcl

# off-state leakage of every device on x, fg and iout at fast and hot
# signoff sim exits non-zero when the row is missed, so its status is ignored and the table is
# printed anyway. The table fails by itself on a failed run or a missing or garbled figure.
LEAKAGE_RUNS := $(BUILD)/leakage/spec/offleak
leakage-table:
	-signoff sim signoff/wta8.toml offleak --corner fast,hot --out $(BUILD)/leakage
	tclsh scripts/leakage_table.tcl $(LEAKAGE_RUNS)/fast/run.log $(LEAKAGE_RUNS)/hot/run.log

# the leakage table against stand-in run logs
test-leakage:
	tclsh tests/leakage_table.tcl

# one channel's offset sigma, group by group, at tt and fast on the schematic leaf cells, outside CI
# (about 9 minutes). The bench runs its own decks two at a time, so signoff takes one corner at a time.
# OFFSET_CSV=doc/datasheet/NAME.csv saves the table.
OFFSET_RUNS := $(BUILD)/offset_budget/spec/offset_budget
offset-budget:
	signoff sim signoff/wta8.toml offset_budget --corner tt,fast --schematic -j 1 --out $(BUILD)/offset_budget
	tclsh scripts/offset_table.tcl $(if $(OFFSET_CSV),-csv $(OFFSET_CSV)) \
		tt=$(OFFSET_RUNS)/tt/command.log fast=$(OFFSET_RUNS)/fast/command.log

# the offset budget's switching, reading and spread against stand-ins of known answer
test-offset:
	tclsh tests/offset_budget.tcl

test: cosim layout lint test-judge test-near-tie test-line test-dead-time test-tbias test-caps test-model test-controller \
	test-flow test-noise test-datasheet test-leakage test-offset layout-caps test-xschem xschem-check leakage-table
	tclsh scripts/signoff_all.tcl $(CONFIGS)

clean:
	rm -rf $(BUILD)
