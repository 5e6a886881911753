PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= build/venv/bin/python
VENV = build/venv/installed
VENV_PACKAGES = numpy scipy matplotlib pytest gdstk
SIGNOFF ?= signoff
KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RTL_CELLS = build/rtl/sg13g2_slgcp_1.v $(KIT_VERILOG)/sg13g2_udp.v
IVERILOG = iverilog -g2012
CONFIGS = $(wildcard signoff/*.toml)
RUNS = $(filter-out %.limits.toml,$(CONFIGS))
DRAWN_CELLS = mirror_sink mirror_source tg level_shifter dac comparator
MODEL_RUN ?= build/signoff/simtrode.sim.model
TRANSISTOR_RUNS ?= build/signoff/simtrode

.PHONY: all venv tables rtl gates pulse logic flow layout extracted crossings records rc working_corners datasheet montecarlo test clean

all: tables rtl

# the Python packages, in a venv under build/ that every target and bench script runs
venv: $(VENV)

$(VENV):
	rm -rf build/venv
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check $(VENV_PACKAGES)
	touch $@

tables: | $(VENV)
	$(PYTHON) -m simtrode.tables

rtl: build/rtl/simtrode_cosim.vvp build/rtl/simtrode_ctrl_tb.vvp build/rtl/simtrode_ctrl_reset_tb.vvp

# the clock gate alone, since the whole kit model trips Icarus on ifnone
build/rtl/sg13g2_slgcp_1.v: $(KIT_VERILOG)/sg13g2_stdcell.v
	mkdir -p build/rtl
	{ echo '`timescale 1ns/10ps'; sed -n '/^module sg13g2_slgcp_1 /,/^endmodule/p' $<; } > $@

build/rtl/simtrode_cosim.vvp: rtl/simtrode_cosim.sv rtl/simtrode_ctrl.sv build/rtl/sg13g2_slgcp_1.v
	$(IVERILOG) -s simtrode_cosim -o $@ rtl/simtrode_cosim.sv rtl/simtrode_ctrl.sv $(RTL_CELLS)

build/rtl/simtrode_ctrl_tb.vvp: tb/simtrode_ctrl_tb.sv rtl/simtrode_ctrl.sv build/rtl/sg13g2_slgcp_1.v
	$(IVERILOG) -s simtrode_ctrl_tb -o $@ tb/simtrode_ctrl_tb.sv rtl/simtrode_ctrl.sv $(RTL_CELLS)

build/rtl/simtrode_ctrl_reset_tb.vvp: tb/simtrode_ctrl_reset_tb.sv rtl/simtrode_ctrl.sv build/rtl/sg13g2_slgcp_1.v
	$(IVERILOG) -s simtrode_ctrl_reset_tb -o $@ tb/simtrode_ctrl_reset_tb.sv rtl/simtrode_ctrl.sv $(RTL_CELLS)

# the logic synthesised by the kit's OpenROAD flow (its synthesis step alone, as the flow bench
# runs it) and written as a SPICE subcircuit of the kit's cells by Yosys's write_spice, for the
# power bench
FLOW_HOME ?= /opt/orfs/flow
SYNTH_NETLIST = build/gates/results/ihp-sg13g2/simtrode_ctrl/base/1_2_yosys.v
KIT_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

gates: build/gates/simtrode_ctrl.spice

# Yosys cannot parse the kit's cell models (ifnone in specify, unnamed primitive instances), so it
# reads them cut down to their ports. write_spice writes the top module's cells bare, without
# .SUBCKT, so the top attribute that the synthesis and hierarchy set is taken off first.
build/gates/simtrode_ctrl.spice: rtl/simtrode_ctrl.sv flow/config.mk flow/constraint.sdc simtrode/gates.py | $(VENV)
	rm -rf build/gates && mkdir -p build/gates
	MAKEFLAGS= $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/gates \
	  NUM_CORES=1 synth > build/gates/synth.log 2>&1 || { tail -20 build/gates/synth.log; exit 1; }
	grep -E '^\s*(module|input|output|inout|endmodule)\b' $(KIT_VERILOG)/sg13g2_stdcell.v > build/gates/cells.v
	yosys -q -l build/gates/write_spice.log -p 'read_verilog -lib build/gates/cells.v; read_verilog $(SYNTH_NETLIST)' \
	  -p 'hierarchy -check -top simtrode_ctrl; setattr -mod -unset top simtrode_ctrl' \
	  -p 'write_spice -neg VSS -pos VDD -nc_prefix open_ build/gates/simtrode_ctrl.yosys.spice'
	$(PYTHON) -m simtrode.gates build/gates/simtrode_ctrl.yosys.spice build/gates/cells.v $(KIT_SPICE) $@

layout: | $(VENV)
	$(PYTHON) -m layout.core

# Magic's capacitance-only netlists with their parallel fingers merged, which the channel benches
# simulate; signoff/core.toml extracts its own RC netlists
extracted: layout
	$(SIGNOFF) extract -D merged= signoff/simtrode.toml $(DRAWN_CELLS)
	for cell in $(DRAWN_CELLS); do $(PYTHON) -m layout.merge_fingers build/extracted/$$cell.spice || exit 1; done

logic: rtl
	vvp -n build/rtl/simtrode_ctrl_tb.vvp
	vvp -n build/rtl/simtrode_ctrl_reset_tb.vvp

# the logic through the kit's OpenROAD flow, timed at slow and fast, into build/flow
flow: | $(VENV)
	$(PYTHON) flow/flow.py

pulse: rtl extracted
	$(SIGNOFF) sim -j 5 signoff/simtrode.toml function --corner tt
	$(PYTHON) -m simtrode.plot pulse build/signoff/simtrode.sim.function/spec/function doc/pulse.png

# The drawn blocks' configurations, each on its RC netlist, run one after another on two cores
# beside the channel's benches on all eight, so that no core idles once the blocks are done.
BLOCK_RUNS = $(filter-out signoff/simtrode.toml,$(RUNS))

test: tables rtl gates extracted
	$(PYTHON) -m pytest -q tests
	status=0; \
	{ blocks=0; for config in $(BLOCK_RUNS); do \
	    $(SIGNOFF) run -j 2 $$config > build/$$(basename $$config .toml)_signoff.log 2>&1 || blocks=1; \
	  done; exit $$blocks; } & side=$$!; \
	$(SIGNOFF) run -j 8 signoff/simtrode.toml || status=1; \
	wait $$side || status=1; \
	for config in $(BLOCK_RUNS); do cat build/$$(basename $$config .toml)_signoff.log; done; \
	cat signoff/pending; exit $$status

# each block's shortest bench at the corner crossings, outside CI, into doc/crossings.md
crossings: rtl extracted
	$(PYTHON) -m simtrode.crossings

# the datasheet's characteristics table and plots, from the runs that `make test` leaves
RUN ?= build/signoff
datasheet: | $(VENV)
	for page in doc/datasheet.md README.md; do \
	  $(PYTHON) -m simtrode.datasheet $$page $$(git rev-parse --short HEAD) \
	    $(foreach config,signoff/simtrode.toml $(BLOCK_RUNS),$(config) $(RUN)/$(basename $(notdir $(config)))) || exit 1; \
	done
	$(PYTHON) -m simtrode.plot pulse $(RUN)/simtrode/spec/function doc/pulse.png
	$(PYTHON) -m simtrode.plot settling $(RUN)/simtrode/spec/settling doc/settling.png
	$(PYTHON) -m simtrode.plot transfer $(RUN)/simtrode/spec/model doc/transfer.png
	$(PYTHON) -m simtrode.cpu_table $(RUN) README.md

# one-off runs of the design review, outside CI: the code changed in the gap at tt on the
# extracted core, and the schematic linearity at slow with a 3 mV offset on N2 beside the same
# run without it
records: rtl extracted
	$(SIGNOFF) sim benches/records/records.toml gap_code --corner tt --out build/records/gap_code
	rm -rf build/records/n2_offset && mkdir -p build/records/n2_offset
	cp circuits/*.spice build/records/n2_offset/
	patch -s -d build/records/n2_offset < benches/records/n2_offset.patch
	rm -rf build/records/n2_offset_minus && cp -r build/records/n2_offset build/records/n2_offset_minus
	sed -i 's/^VOFF n2g DIN 3m$$/VOFF n2g DIN -3m/' build/records/n2_offset_minus/mirror_sink.spice
	$(SIGNOFF) sim benches/records/n2_offset.toml linearity --corner slow --schematic --samples 0 --out build/records/n2_offset_run
	$(SIGNOFF) sim benches/records/n2_offset.toml trim_working --corner tt --schematic --samples 0 --out build/records/n2_offset_working
	$(SIGNOFF) sim -D cells=build/records/n2_offset_minus benches/records/n2_offset.toml trim_working --corner tt --schematic --samples 0 --out build/records/n2_offset_minus_working
	$(SIGNOFF) sim signoff/simtrode.toml linearity --corner slow --schematic --samples 0 --out build/records/n2_reference_run

# the core's ratios at every code on its RC netlist and on Magic's capacitance-only one, then the
# trim and linearity benches once at tt without mismatch on the RC netlist beside the merged
# netlist of the sign-off, outside CI for their time (an RC channel run had not finished after
# 145 CPU minutes)
rc: rtl extracted
	$(SIGNOFF) sim benches/records/core_codes.toml core_codes --corner tt --out build/records/core_codes_rc
	$(SIGNOFF) sim -D parasitics=c benches/records/core_codes.toml core_codes --corner tt --out build/records/core_codes_c
	$(SIGNOFF) sim -j 2 signoff/simtrode.toml linearity trim --corner tt --samples 0 --out build/records/merged
	$(SIGNOFF) sim -j 2 benches/records/rc.toml linearity trim --corner tt --samples 0 --out build/records/rc

# the rows of the working-code search at the slow and fast corners, outside CI for their time:
# the balance after a search at each of codes 10, 5, 2 and 1 with 8 mismatch samples (about 70
# CPU minutes), the pulse at codes 5 and 1 and the edge charge at codes 1 and 2. --at applies
# the code to every row of the bench, so the code-31 rows (function_tt, phase_recovery,
# settling, edge_charge) are judged at the low codes too and may fail there; make goes on past
# those two runs, whose figures are read from their logs.
working_corners: rtl extracted
	$(SIGNOFF) sim -j 6 signoff/simtrode.toml trim_working --corner slow,fast --out build/records/working_corners
	-$(SIGNOFF) sim -j 6 signoff/simtrode.toml function --corner slow,fast --at pulse_code=5,1 --out build/records/working_function
	-$(SIGNOFF) sim -j 6 signoff/simtrode.toml settling --corner slow,fast --at code=1,2 --out build/records/working_settling

# the model over 1,000 mismatch draws around model-bench runs at tt, slow and fast, each code
# searched at its own code, against the tt samples of a sign-off run where one exists, outside
# CI, into doc/montecarlo.md and its plots
montecarlo: extracted
	$(SIGNOFF) sim -j 2 signoff/simtrode.toml model --corner tt,slow,fast --samples 0 $(SIM_FLAGS) --out $(MODEL_RUN)
	$(PYTHON) -m simtrode.montecarlo $(MODEL_RUN) $(wildcard $(TRANSISTOR_RUNS))
	$(PYTHON) -m simtrode.low_codes $(MODEL_RUN)/spec/model/tt/model.json

clean:
	rm -rf build/rtl build/flow build/tables build/signoff build/layout build/extracted
