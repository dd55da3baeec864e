XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CELLS := ota int1_sc int2_sc comparator clockgen bias testmux
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/emmsd.toml

COSIM := build/ctrl/emmsd_ctrl_cosim

.PHONY: all setup netlists cosim layout layout-plot plots test model-test uc1 ctrl-sim ctrl-flow overlap robust dc_range crossed crossed-runs clean

all: netlists cosim layout

setup: build/.setup

build/.setup: scripts/setup.sh
	@mkdir -p build
	bash scripts/setup.sh
	@touch $@

test: setup all
	tests/run

# The model's own suites, which tests/run includes
model-test:
	python3 tests/test_sndr.py
	tclsh tests/test_model.tcl

uc1: setup all
	signoff sim $(CONFIG) uc1 --corner tt --samples 0

# CONTROLLER
# Testbench and reset test in Icarus; the stock flow with slack at the slow and fast corners
ctrl-sim: setup
	tclsh scripts/ctrl_sim.tcl

ctrl-flow: setup
	tclsh scripts/ctrl_flow.tcl

netlists: $(NETLISTS)

cosim: $(COSIM)

$(COSIM): rtl/emmsd_ctrl.sv benches/emmsd_ctrl_cosim.sv
	@mkdir -p build/ctrl
	iverilog -g2012 -Wall -o $@ $^

# xschem writes the top level as a subcircuit with top_is_subckt, and exits 0 even
# when a symbol is missing, so the netlist is checked for its .ends
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ \
	  || { cat build/netlist/$*.log; rm -f $@; echo "netlist of $* is incomplete"; exit 1; }
	@! grep -i 'not found\|error' build/netlist/$*.log \
	  || { rm -f $@; echo "xschem reported a problem in $*"; exit 1; }

# LAYOUT
# Magic stays at its prompt after an error in the script and exits 0 at the
# end of input, so the log is checked and the GDS must be new.
layout: build/layout/int1.gds

build/layout/int1.gds: layout/int1.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/int1.tcl \
	  < /dev/null > int1.log 2>&1
	@! grep -i 'error' build/layout/int1.log || { rm -f $@; exit 1; }
	@test -s $@ || { cat build/layout/int1.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# The datasheet's curves come from the model bench of a whole signoff run.
plots: setup
	python3 scripts/datasheet_plots.py --run build/signoff/emmsd --out doc

# The picture is committed, so it is remade by hand after a change of the drawing.
layout-plot: build/layout/int1.gds
	$(PYTHON_EXE) layout/plot.py $< doc/int1_layout.png

clean:
	rm -rf build

# RECORDED RUNS
# The tree is read before the record is opened, which would mark it dirty.
TREE = $(shell git describe --always --dirty)
# Results are committed under doc/results with the command that made them.

overlap: setup netlists
	@mkdir -p doc/results
	{ echo "# make overlap: clockgen bench, schematic, $$(date -u +%Y-%m-%d)"; \
	  signoff sim $(CONFIG) clockgen --corner ff_hot --at temp=-40 --samples 0; \
	  signoff sim $(CONFIG) clockgen --corner ss_cold --at temp=125 --samples 0; \
	} 2>&1 | tee doc/results/overlap.txt

# Eight seeded records of 64 cycles at each corner; every one must run through.
# JOBS caps the records run side by side, where the machine is shared.
robust: setup netlists
	@mkdir -p doc/results
	{ echo "# make robust: short uc1 records, schematic with integrator 1 extracted, tree $(TREE), $$(date -u +%Y-%m-%d)"; \
	  tclsh scripts/robust.tcl $(if $(JOBS),-jobs $(JOBS)); \
	} 2>&1 | tee doc/results/robust.txt

# uc1 at the end of the specified DC range, 0.40 V against the 0.5 V reference,
# at ss with 1.14 V and 125 C, where both integrators clip. The count is judged
# against (1+u)/2 of 256 cycles, and the record is kept whatever it shows.
DC_RANGE_INPUT := 0.4

dc_range: setup netlists layout
	@mkdir -p build doc/results
	@{ echo "# make dc_range: signoff sim $(CONFIG) uc1 --corner ss_cold --at temp=125 --at vind=$(DC_RANGE_INPUT) --samples 0, schematic with integrator 1 extracted, tree $(TREE), $$(date -u +%Y-%m-%d)"; \
	  signoff sim $(CONFIG) uc1 --corner ss_cold --at temp=125 --at vind=$(DC_RANGE_INPUT) --samples 0 \
	    --out build/dc_range > build/dc_range.log 2>&1; sim=$$?; \
	  cat build/dc_range.log; \
	  tclsh scripts/dc_range.tcl -log build/dc_range.log -input $(DC_RANGE_INPUT) -reference 0.5 -cycles 256; \
	  figures=$$?; [ $$sim -eq 0 ] && [ $$figures -eq 0 ]; \
	} > doc/results/dc_range.txt 2>&1; status=$$?; cat doc/results/dc_range.txt; exit $$status

# CROSSED CORNERS
# The shortest bench of each analog block at every case of corners/crossed.toml.

CROSSED := corners/crossed.toml
CROSSED_CASES := ss_high_cold ff_low_hot ss_bcs_low_cold ss_bcs_low_hot ss_bcs_high_cold \
  ss_bcs_high_hot ff_wcs_low_cold ff_wcs_low_hot ff_wcs_high_cold ff_wcs_high_hot
CROSSED_BENCHES := ota1_dc ota_loop bias_start clockgen comparator int1_step
CROSSED_RUNS := $(foreach case,$(CROSSED_CASES),$(CROSSED_BENCHES:%=build/crossed/$(case)/%.log))

# Three runs at a time, because other work shares the machine. The CPU time of all
# runs is what the shell reports for its children after the sub-make.
crossed: setup netlists
	@rm -rf build/crossed
	@mkdir -p build/crossed doc/results
	@$(MAKE) -s -j3 crossed-runs; times > build/crossed/cpu.txt
	@{ echo "# make crossed: signoff sim $(CROSSED) BENCH --corner CASE --at temp=T --samples 0 -j 1, schematic with integrator 1 extracted, tree $(TREE), $$(date -u +%Y-%m-%d)"; \
	  echo "# low 1.14 V, high 1.32 V, cold -40 C, hot 125 C; bcs or wcs passives as named, else those of the process's own corner"; \
	  for case in $(CROSSED_CASES); do \
	    echo; echo "## $$case"; \
	    for bench in $(CROSSED_BENCHES); do cat build/crossed/$$case/$$bench.log; done; \
	  done; \
	  echo; echo "## Summary"; \
	  echo "CPU time of the runs, user and system: $$(tail -n 1 build/crossed/cpu.txt)"; \
	  echo; tclsh scripts/crossed.tcl -folder build/crossed -cases "$(CROSSED_CASES)"; \
	} > doc/results/crossed.txt 2>&1; status=$$?; cat doc/results/crossed.txt; exit $$status

crossed-runs: $(CROSSED_RUNS)

# The included rows sweep both temperature ends, so --at holds each run to its case's
# own temperature. A run that misses or errors keeps its log for the summary.
build/crossed/%.log:
	@mkdir -p $(@D)
	signoff sim $(CROSSED) $(*F) --corner $(*D) --at temp=$(if $(filter %_cold,$(*D)),-40,125) \
	  --samples 0 -j 1 --out build/crossed/$* > $@ 2>&1 || true
