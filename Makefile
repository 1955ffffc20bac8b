# faintleak-sram: netlists, logic, benches and checks
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# Yosys's ABC hangs with a long TMPDIR
export TMPDIR := /tmp

CONFIGS := $(wildcard signoff/*.toml)
LEAVES := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
SEQUENCES := macro model reset_write supply_step_lower supply_step_upper upset
TESTS := $(wildcard tests/*.test)
# A run of the whole macro holds 3.7 GB, so scripts/run_deck.tcl lets at most five
# run at once in 24 GB, at a higher priority than the short benches. The short
# benches hold up to 1 GB each (the model bench runs at most two of its block
# decks at once), and the array's 1.9 GB, which leaves room for four beside the
# five. A whole-macro run that waits for its turn holds one of these jobs but no
# core.
SIGNOFF_JOBS ?= 9

.PHONY: all netlists rtl march logic macro flow reset test check symbols schematics stimulus standby_bench array layout bitlines picture crossings read_slice_bias read_slice_code temperature_window plots plot_runs clean
all: netlists rtl macro

netlists: $(NETLISTS) build/netlist/faintleak_array.spice

# The array's cells without wire estimates, with the cells it tiles, for the drawn array's LVS
build/netlist/faintleak_array.spice: netlist/faintleak_array_lvs.spice build/netlist/ppn10t.spice build/netlist/ppn10t_replica.spice
	cat $^ > $@

# The drawn array, from Magic scripts
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/faintleak_array.mag

build/layout/faintleak_array.mag: layout/ppn10t.tcl layout/faintleak_array.tcl
	@mkdir -p build
	$(MAGIC) < layout/faintleak_array.tcl > build/layout.log 2>&1
	@grep -q '^faintleak_array: ' build/layout.log || { cat build/layout.log; echo "no layout written"; rm -f $@; exit 1; }

# Read and write bitline capacitance of the extracted array, column by column
bitlines: layout netlists
	signoff extract signoff/faintleak_array.toml
	tclsh layout/bitline_cap.tcl build/extracted/faintleak_array.spice

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/faintleak_array.gds $(PDK_ROOT) doc/faintleak_array.png

# xschem quits with no netlist where HOME has no .xschem
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "no .subckt $* in $@"; rm -f $@; exit 1; }

rtl: build/rtl/faintleak_ctrl.vvp

build/rtl/faintleak_ctrl.vvp: rtl/faintleak_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# The model's March C- on the placeholder tt parameters
MODEL := model/faintleak_model.sv rtl/faintleak_ctrl.sv

march: build/model/march_tb.vvp
	vvp -n $< +params=tests/cases/model_tt.params

# The calibration logic's self-checking bench
logic: build/model/logic_tb.vvp
	vvp -n $< +params=tests/cases/model_tt.params

build/model/%.vvp: model/%.sv $(MODEL)
	@mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $^

# The macro bench at typical, its figures printed
macro: netlists layout rtl
	signoff sim signoff/faintleak.toml macro --corner tt

# The calibration logic through the stock OpenROAD flow, and its reset test in Icarus
flow:
	tclsh flow/flow.tcl build/flow

reset:
	tclsh benches/reset.tcl build/reset

test:
	@for test in $(TESTS); do echo "== $$test"; tclsh $$test || exit 1; done

check: netlists layout rtl test
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config -j $(SIGNOFF_JOBS) || exit 1; \
	done

# Outside CI: each block's shortest bench at the crossings of the specification's
# ranges, and the read slice at the ends of the ibias range; logs in build/crossings
CROSSING_CORNERS := ss_hot ff_cold ff_hot_low ff_rc_high ss_rc_low
CROSSING_BENCHES := hold write write_release standby latch delay_line timing read_slice
crossings: netlists layout rtl
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSING_CORNERS); do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 2>&1 | tee -a build/crossings/$$bench.log; \
	    done; \
	done

CORNERS := tt ss_cold ff_hot sf_cold fs_hot
read_slice_bias: netlists layout rtl
	@mkdir -p build/crossings
	@for corner in $(CORNERS); do \
	    signoff sim signoff/faintleak.toml read_slice --corner $$corner --at ibias_ua=8,12 2>&1 | tee -a build/crossings/read_slice_bias.log; \
	done

# Outside CI: the read slice with one more read at a fixed code, start placed
# after ren by the model's own clk-to-start less clk-to-ren at the same corner
# (the model bench's t_clk_start and t_clk_ren); logs in build/read_slice_code
CODE ?= 3
CORNER ?= fs_hot
START_AFTER_REN ?= -0.486
read_slice_code: netlists layout rtl
	signoff sim signoff/faintleak.toml read_slice --corner $(CORNER) --at check_code=$(CODE) \
	    --at start_after_ren=$(START_AFTER_REN) -j 2 --out build/read_slice_code

# The datasheet's plots. Each takes its figures from the first source that holds
# them, so the folder of a whole signoff run goes first and the CI run's macro
# figures in doc/macro_corners.txt last.
PLOT_SOURCES ?= build/signoff/faintleak build/plots/blocks build/plots/sequence doc/macro_corners.txt
plots:
	tclsh doc/plots.tcl $(PLOT_SOURCES)

# Runs for the plots outside CI: the hold and delay-line benches at every corner,
# and the model's short sequence on the macro at typical (3.7 GB, about 6 minutes)
plot_runs: netlists layout rtl
	signoff sim signoff/faintleak.toml hold delay_line --samples 0 -j 2 --out build/plots/blocks
	signoff sim benches/plots.toml timing_diagram --corner tt --out build/plots/sequence

# Outside CI: the model bench's block runs at five temperatures for each process
# at its supply, two at a time, then the model calibrated at each temperature and
# read at every other; logs, parameter files and tables in build/temperature
TEMPERATURE_CORNERS := $(foreach process,tt ss ff sf fs,$(foreach temp,m40 0 27 85 125,$(process)_$(temp)))
TEMPERATURE_JOBS ?= 2
temperature_window: netlists layout rtl
	@rm -rf build/temperature
	@mkdir -p build/temperature
	@printf '%s\n' $(TEMPERATURE_CORNERS) | xargs -P $(TEMPERATURE_JOBS) -I{} sh -c \
	    'signoff sim benches/temperature.toml model_blocks --corner {} --out build/temperature/{} > build/temperature/{}.log 2>&1; \
	     test -f build/temperature/{}/spec/model_blocks/{}/model.params || { cat build/temperature/{}.log; exit 1; }'
	tclsh scripts/temperature_window.tcl build/temperature > build/temperature/window.md
	@cat build/temperature/window.md

# Generated sources, committed beside their generators
symbols:
	tclsh xschem/symbol.tcl

schematics:
	tclsh scripts/delay_line_schematic.tcl
	tclsh scripts/timing_ctrl_schematic.tcl

stimulus:
	tclsh benches/stimulus.tcl $(SEQUENCES)

standby_bench:
	tclsh benches/standby.tcl

array:
	tclsh netlist/gen_array.tcl

clean:
	rm -rf build
